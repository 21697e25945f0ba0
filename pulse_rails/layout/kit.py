"""Device-level geometry of the kit, shared by the generators."""

from .. import layers
from .draw import LayoutError, snap_up

# Latch PMOS of the 2N-2N2P cells, in nm. Below about 0.6 um of width the PMOS threshold
# rises so far that, on slow silicon at 25 C, the rail that was high stops above VDD/2
# after recover. The long channel keeps the PMOS weak enough for the trees to flip the
# latch with PC held at VDD (doc/template.rst).
LATCH_PMOS_WIDTH = 800
LATCH_PMOS_LENGTH = 300


class Kit:
    """Device-level geometry derived from the rule table."""

    def __init__(self, r):
        self.r = r
        self.contact = r["Cnt.a"]
        self.poly_pad = r["Cnt.a"] + 2 * r["Cnt.d"]
        self.diffusion_width = r["Cnt.a"] + 2 * r["Cnt.c"]
        self.gate_pitch = r["Gat.a"] + 2 * r["Cnt.f"] + r["Cnt.a"]
        # a poly pad between two gates keeps the poly space to both
        self.pad_gap = 2 * (r["Gat.a"] // 2 + r["Gat.b"] + r["Cnt.d"] + r["Cnt.a"] // 2)
        self.pin_width = r["V1.a"] + 2 * r["V1.c"]
        self.pin_length = r["V1.a"] + 2 * r["V1.c1"]
        self.line = max(r["M1.a"], r["Cnt.a"] + 2 * r["M1.c"])
        self.endcap = r["M1.c1"]

    def contact_at(self, canvas, x, y):
        canvas.centred(layers.CONT, x, y, self.contact, self.contact)

    def diffusion_contact(self, canvas, x, y):
        """Contact with its Metal1 landing, extended by the end cap along y."""
        self.contact_at(canvas, x, y)
        half = self.contact // 2
        canvas.rect(layers.METAL1, x - half, y - half - self.endcap, x + half, y + half + self.endcap)

    def poly_contact(self, canvas, x, y):
        half = self.poly_pad // 2
        canvas.rect(layers.GATPOLY, x - half, y - half, x + half, y + half)
        self.contact_at(canvas, x, y)

    def gate(self, canvas, x, bottom, top, length=None):
        length = length or self.r["Gat.a"]
        canvas.rect(layers.GATPOLY, x - length // 2, bottom, x + length - length // 2, top)

    def contact_reach(self, length):
        """Centre of a gate of this length to the centre of the diffusion contact beside it."""
        return length // 2 + self.r["Cnt.f"] + self.contact // 2

    def contact_pair(self, canvas, x, low, high):
        """Two diffusion contacts on one node of a wide device, joined in Metal1."""
        for y in (low, high):
            self.diffusion_contact(canvas, x, y)
        canvas.rect(layers.METAL1, x - self.contact // 2, low, x + self.contact // 2, high)

    def stepped_gate(self, canvas, x, bottom, step, top, length):
        """A minimum-length gate from bottom to step that widens to length from step to top."""
        self.gate(canvas, x, bottom, step)
        self.gate(canvas, x, step, top, length)

    def via_stack_to_track(self, canvas, x, y):
        """Metal1 to the Metal3 power-clock track through Via1 and Via2 at one point."""
        r = self.r
        step = 2 * r.grid
        via1, via2 = r["V1.a"], r["V2.a"]

        # Abutted cells may put their own stacks right at the shared side.
        for cut, space, rule in ((via1, r["V1.b"], "V1.b"), (via2, r["V2.b"], "V2.b")):
            if x - cut // 2 < space // 2 or canvas.width - (x + cut - cut // 2) < space // 2:
                raise LayoutError(f"{canvas.name}: via at x = {x} nm is closer to a side than half of {rule}")

        # Via1 in its Metal1 landing
        canvas.centred(layers.VIA1, x, y, via1, via1)
        canvas.centred(layers.METAL1, x, y, via1 + 2 * r["V1.c"], via1 + 2 * r["V1.c1"])

        # Metal2 enclosing both cuts, long in y, large enough for M2.d
        width = snap_up(max(r["M2.a"], via1 + 2 * r["M2.c"], via2 + 2 * r["V2.c"]), step)
        length = max(via1 + 2 * r["M2.c1"], via2 + 2 * r["V2.c1"], -(-r.area("M2.d") // width))
        canvas.centred(layers.METAL2, x, y, width, snap_up(length, step))

        # Via2 in its Metal3 landing, which merges with the track
        canvas.centred(layers.VIA2, x, y, via2, via2)
        canvas.centred(layers.METAL3, x, y, via2 + 2 * r["M3.c"], via2 + 2 * r["M3.c1"])

    def pin_column(self, x, towards=round):
        """The pin column nearest x; towards=math.floor or math.ceil picks the one left or right of it."""
        offset, pitch = self.r.row["pin_x_offset"], self.r.row["pin_x_pitch"]
        return offset + towards((x - offset) / pitch) * pitch
