import os

import numpy as np

HERE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
VDD = 3.3

# ---- Netlists --------------------------------------------------------------
# A deck in the form that signoff simulates: title line, kit libraries, the cells
# in an included file, the top-level instance and a control block. The load
# outside xdut sits on a 5 V node and must never be judged.

DECK = """\
* stress case at tt, 3.3 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.param vdd=3.3
.include {cells}
.subckt top in out vdd vss
{devices}
.ends top
.subckt load a b vss
Xhot b b vss vss sg13_hv_nmos w=1u l=0.5u
.ends load
Xdut in out vdd gnd top
Xload out hot 0 load
Vdd vdd 0 {{vdd}}
.control
save v(in) v(out)
tran 10n 10u
meas tran peak max v(out)
wrdata stress.txt all
.endc
.end
"""

TOP_DEVICES = [
    "XN1 n1d n1g n1s vss sg13_hv_nmos w=1u l=0.5u ; gate-drain case",
    "XP1 p1d p1g vdd vdd sg13_hv_pmos",
    "+ w=2u l=0.5u $ gate-source case, continued",
    "Xinv ia iy vdd vss inv",
    "Xsw in out vdd vss bootsw",
    "XC1 n1d vss cap_cmim w=10u l=10u",
    "XJ jd jd jd vss sg13_hv_nmos w=1u l=0.5u",
]

CELLS = """\
* cells of the stress case
.subckt inv a y vdd vss
xn y a vss vss sg13_hv_nmos w=1u l=0.5u
xp y a vdd vdd sg13_hv_pmos w={width} l=0.5u
.ends inv
.subckt bootsw in out vdd vss
Xswitch in gate out vss sg13_hv_nmos w=10u l=0.45u ng=2
Xcharge vdd gate top top sg13_hv_pmos w=1u l=0.45u
Xboot top out cap_cmim w=11.5u l=11.5u
.ends bootsw
"""


def write_text(name, text):
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write(text)


def deck(name, devices, cells="stress_cells.spice"):
    write_text(name, DECK.format(cells=cells, devices="\n".join(devices)))


# ---- Waveforms -------------------------------------------------------------
# Every node rests at a level and moves in 100 ns triangles. The worst voltages
# of the known case, over the devices inside xdut:
#   outside bootsw: gs 3.1 V (xp1, 2 us), gd 3.05 V (xn1, 4 us), ds 3.0 V (xinv.xn, 6 us)
#   bootsw: gs 3.3 V (xswitch, 8 us), gd 3.5 V (xswitch, 8 us), ds 1.6 V (xcharge, 8 us)
#   bulk junction 6.0 V (xj, 5 us)
# The flipped case reorders every choice: xp1 peaks later (3.15 V at 7 us),
# gate-drain of xn1 leads outside bootsw (3.2 V), and bootsw stays below (3.1 V).

TIME = np.linspace(0, 10e-6, 501)


def bump(base, *peaks):
    level = np.full_like(TIME, base)
    for time, value in peaks:
        level += (value - base) * np.clip(1 - np.abs(TIME - time) / 100e-9, 0, None)
    return level


def nodes(flipped=False):
    if flipped:
        p1g = bump(3.3, (2e-6, 0.25), (7e-6, 0.15))
        n1g = bump(1.5, (4e-6, 3.4))
        gate = bump(0.3, (8e-6, 4.5))
        top = bump(3.3, (8e-6, 4.5))
    else:
        p1g = bump(3.3, (2e-6, 0.2), (7e-6, 0.5))
        n1g = bump(1.5, (4e-6, 3.25))
        gate = bump(0.3, (8e-6, 4.9))
        top = bump(3.3, (8e-6, 4.9))
    return {
        "in": bump(1.4),
        "out": bump(1.6),
        "vdd": bump(VDD),
        "hot": bump(5.0),
        "xdut.p1g": p1g,
        "xdut.p1d": bump(2.5),
        "xdut.n1g": n1g,
        "xdut.n1d": bump(1.5, (4e-6, 0.2)),
        "xdut.n1s": bump(1.5),
        "xdut.ia": bump(1.5),
        "xdut.iy": bump(1.5, (6e-6, 3.0)),
        "xdut.jd": bump(0.0, (5e-6, 6.0)),
        "xdut.xsw.gate": gate,
        "xdut.xsw.top": top,
    }


def table(name, columns, rows=None, garble=None, cut=None):
    """A wrdata table of the columns, as ngspice writes 'all': time, then time again and the vectors."""
    names = ["time", "time", *columns]
    data = np.column_stack([TIME, TIME, *columns.values()])[:rows]
    lines = [" ".join(f"{word:<16}" for word in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in data]
    if garble:
        line, column = garble
        fields = lines[line].split()
        fields[column] = fields[column].replace("e", "x")
        lines[line] = " ".join(fields)
    text = "\n".join(lines) + "\n"
    write_text(name, text[:cut])


def main():
    width = "2u"
    write_text("stress_cells.spice", CELLS.format(width=width))
    deck("stress_deck.sp", TOP_DEVICES)
    deck("stress_deck_reversed.sp", [TOP_DEVICES[index] for index in (6, 5, 4, 3, 0, 1, 2)])
    deck("stress_deck_primitive.sp", ["MN1 n1d n1g n1s vss sg13g2_hv_nmos_psp w=1u l=0.5u", *TOP_DEVICES[1:]])
    deck("stress_deck_unsaved.sp", TOP_DEVICES + ["XN2 n1d n1g spare vss sg13_hv_nmos w=1u l=0.5u"])
    deck("stress_deck_unsaved_bulk.sp", TOP_DEVICES + ["XP2 p1d p1g vdd well sg13_hv_pmos w=1u l=0.5u"])
    deck("stress_deck_unknown.sp", TOP_DEVICES + ["Xamp in out vdd vss amplifier"])
    deck("stress_deck_no_cells.sp", TOP_DEVICES, cells="stress_absent.spice")

    table("stress_known.txt", nodes())
    table("stress_flipped.txt", nodes(flipped=True))
    table("stress_short.txt", nodes(), rows=300)
    table("stress_truncated.txt", nodes(), cut=-40)
    table("stress_garbled.txt", nodes(), garble=(300, 9))


if __name__ == "__main__":
    main()
