"""ngspice raw files written from arrays, for the supply-noise tests."""

import numpy


def header(names, points, body, flags="real", title="* noise test"):
    lines = [
        f"Title: {title}",
        "Date: none",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
        *(f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)),
        f"{body}:",
    ]
    return ("\n".join(lines) + "\n").encode("ascii")


def binary(path, vectors):
    """vectors: name to array, time first."""
    names = list(vectors)
    table = numpy.column_stack([numpy.asarray(vectors[name], dtype="<f8") for name in names])
    path.write_bytes(header(names, table.shape[0], "Binary") + table.tobytes())
    return path


def ascii(path, vectors):
    names = list(vectors)
    table = numpy.column_stack([numpy.asarray(vectors[name], dtype=float) for name in names])
    rows = []
    for index, row in enumerate(table):
        rows.append(f" {index}\t{row[0]:.15e}")
        rows += [f"\t{value:.15e}" for value in row[1:]]
        rows.append("")
    path.write_bytes(header(names, table.shape[0], "Values") + ("\n".join(rows) + "\n").encode("ascii"))
    return path


# A netlist with the chain's subcircuits as empty stand-ins, for deck tests without the kit
STAND_INS = """
.subckt pr_2n2n2p_inv_1 A A_N Y Y_N PC VDD VSS
.ends
.subckt pr_pfal_mux2_1 A A_N B B_N S S_N Y Y_N PC VDD VSS
.ends
.subckt pr_2n2n2p_fa_1 A A_N B B_N CI CI_N S S_N CO CO_N PC VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_mux2_1 X A0 A1 S VDD VSS
.ends
"""

# Part of a Liberty file in the kit's layout, with one inverter
LIBERTY = """library (stand_in) {
  capacitive_load_unit (1,pf);
  cell ("sg13g2_inv_1") {
    area : 5.4432;
    pin (Y) {
      direction : output;
      max_capacitance : 0.3;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00286745;
      rise_capacitance : 0.0029192;
    }
  }
  cell ("sg13g2_inv_2") {
    pin (A) {
      capacitance : 0.0051;
    }
  }
}
"""
