"""A small cell drawn with gdstk for the LEF writer's tests."""

import gdstk

from pulse_rails import layers

WIDTH = 1.92
HEIGHT = 7.56

# port: (drawing, pin, label), metal outline, pin outline, label position
SUPPLIES = {
    "VDD": (layers.ROUTING["Metal1"], [(0, 7.34), (WIDTH, 7.78)], None, (0.24, 7.56)),
    "VSS": (layers.ROUTING["Metal1"], [(0, -0.22), (WIDTH, 0.22)], None, (0.24, 0.0)),
    "PC": (layers.ROUTING["Metal3"], [(0, 3.53), (WIDTH, 4.03)], None, (0.24, 3.78)),
}
SIGNALS = {
    "A": (
        layers.ROUTING["Metal1"],
        [(0.14, 1.0), (0.34, 1.0), (0.34, 2.6), (0.60, 2.6), (0.60, 2.8), (0.14, 2.8)],
        None,
        (0.24, 1.5),
    ),
    "A_N": (layers.ROUTING["Metal1"], [(0.62, 1.0), (0.86, 2.2)], None, (0.74, 1.5)),
    # Y's pin covers only the top of its wire, so the rest must become OBS
    "Y": (layers.ROUTING["Metal1"], [(1.10, 1.0), (1.34, 6.0)], [(1.10, 4.5), (1.34, 6.0)], (1.22, 5.0)),
    # Y_N is labelled on its pin's lower edge
    "Y_N": (layers.ROUTING["Metal1"], [(1.58, 1.0), (1.82, 6.0)], None, (1.70, 1.0)),
}


def _shape(outline, layer):
    number, datatype = layer
    if len(outline) == 2:
        return gdstk.rectangle(*outline, layer=number, datatype=datatype)
    return gdstk.Polygon(outline, layer=number, datatype=datatype)


def pin_shapes(signals=True):
    """{port: (LEF layer, outline)} of the pin shapes that draw() places."""
    ports = {**SUPPLIES, **(SIGNALS if signals else {})}
    names = {value: key for key, value in layers.ROUTING.items()}
    return {port: (names[layer], pin or metal) for port, (layer, metal, pin, _) in ports.items()}


def draw(
    path,
    name="lef_sample",
    width=WIDTH,
    height=HEIGHT,
    signals=True,
    skip_label=None,
    move_label=None,
    stray_label=None,
    unlabelled_pin=False,
    bare_pin=False,
    extra_layer=None,
    slanted=False,
    label_polygon=False,
    boundary=(0, 0),
    precision=1e-9,
):
    cell = gdstk.Cell(name)
    if boundary:
        x, y = boundary
        cell.add(_shape([(x, y), (x + width, y + height)], layers.BOUNDARY))

    # front end, ignored by the writer
    cell.add(_shape([(0.3, 0.6), (1.6, 1.2)], layers.ACTIV))
    cell.add(_shape([(0.5, 0.4), (0.63, 1.4)], layers.GATPOLY))

    # ports
    ports = {**SUPPLIES, **(SIGNALS if signals else {})}
    for port, ((drawing, pin, label), metal, pin_outline, position) in ports.items():
        if port in ("VDD", "VSS", "PC"):
            metal = [(0, metal[0][1]), (width, metal[1][1])]
        cell.add(_shape(metal, drawing))
        cell.add(_shape(pin_outline or metal, pin))
        if port == skip_label:
            continue
        if move_label and move_label[0] == port:
            position = (position[0] + move_label[1], position[1] + move_label[2])
        cell.add(gdstk.Label(port, position, layer=label[0], texttype=label[1]))
    if stray_label:
        cell.add(gdstk.Label(stray_label, (0.24, 7.56), layer=8, texttype=25))

    # internal wiring
    cell.add(_shape([(0.14, 4.6), (0.86, 4.84)], layers.METAL1))
    cell.add(_shape([(0.38, 5.5), (1.54, 5.7)], layers.METAL2))
    cell.add(_shape([(0.41, 5.52), (0.57, 5.68)], layers.VIA1))

    if unlabelled_pin:
        cell.add(_shape([(0.14, 4.6), (0.40, 4.84)], layers.METAL1_PIN))
    if bare_pin:
        cell.add(_shape([(0.9, 6.3), (1.0, 6.5)], layers.METAL2_PIN))
    if extra_layer:
        cell.add(_shape([(0.2, 6.2), (0.4, 6.4)], extra_layer))
    if label_polygon:
        cell.add(_shape([(0.14, 1.0), (0.34, 1.2)], layers.METAL1_LABEL))
    if slanted:
        cell.add(_shape([(0.9, 6.2), (1.5, 6.2), (1.5, 6.8)], layers.METAL2))

    library = gdstk.Library(unit=1e-6, precision=precision)
    library.add(cell)
    library.write_gds(str(path))
    return path
