#!/usr/bin/env python3
# ============================================================================
# schematics.py   Types out the xschem leaf cells
# ============================================================================
# The .sch and .sym files beside this script are its output. Edit the tables
# here, run `python3 cells/schematics.py`, and commit both.

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
HEADER = "v {xschem version=3.4.6 file_version=1.2}\n"

# ----------------------------------------------------------------------------
# castor_dta: one quantum-transconductance cell
# ----------------------------------------------------------------------------
# nf unit fingers, each ws times the unit width. The unit (lu, wn, wp) is set
# from the castor_integ corner bench.

DTA = {
    "ports": [("IN", "in"), ("EN", "in"), ("OUT", "out"), ("VDD", "inout"), ("VSS", "inout")],
    "params": "nf=1 ws=1 lu=0.5u wn=0.21u wp=0.74u",
    "devices": [
        # signal inverter
        ("MN", "n", "OUT", "GN", "VSS", "VSS", "'nf*ws*wn'", "lu", "nf",
         "unit fingers, g0 each; lu and wn from the corner bench"),
        ("MP", "p", "OUT", "GP", "VDD", "VDD", "'nf*ws*wp'", "lu", "nf",
         "wp/wn 3.5 puts the trip point near VDD/2"),

        # input transmission gates
        ("MTNN", "n", "IN", "EN", "GN", "VSS", "'nf*ws*wt'", "0.13u", "nf",
         "0.9 um per finger: Ron mismatch spreads the code steps; 0.3 um gave 434 uV"),
        ("MTNP", "p", "IN", "ENB", "GN", "VDD", "'nf*ws*wt'", "0.13u", "nf",
         "PMOS half keeps Ron flat at mid-rail"),
        ("MTPN", "n", "IN", "EN", "GP", "VSS", "'nf*ws*wt'", "0.13u", "nf",
         "same gate as the NMOS side"),
        ("MTPP", "p", "IN", "ENB", "GP", "VDD", "'nf*ws*wt'", "0.13u", "nf",
         "same gate as the NMOS side"),

        # gate-side off switches
        ("MKN", "n", "GN", "ENB", "VSS", "VSS", "0.15u", "0.13u", "1",
         "holds the NMOS gate at VSS when off, no DC load"),
        ("MKP", "p", "GP", "EN", "VDD", "VDD", "0.15u", "0.13u", "1",
         "holds the PMOS gate at VDD when off"),

        # dummy gate load
        ("MDN", "n", "EN", "IN", "EN", "VSS", "'nf*ws*wdn'", "lu", "nf",
         "wdn, wdp match the cell input C on and off, tt to ff"),
        ("MDP", "p", "ENB", "IN", "ENB", "VDD", "'nf*ws*wdp'", "lu", "nf",
         "inverted when ENB high, depleted when low"),

        # enable inverter
        ("MEN", "n", "ENB", "EN", "VSS", "VSS", "0.3u", "0.13u", "1",
         "drives the PMOS switch gates only"),
        ("MEP", "p", "ENB", "EN", "VDD", "VDD", "0.6u", "0.13u", "1",
         "twice the NMOS for equal edges"),
    ],
}

# The dummy widths are part of the unit: they are placed in params so that
# the corner bench can scale them with the unit.
DTA["params"] += " wt=0.9u wdn=0.95u wdp=0.95u"


# ----------------------------------------------------------------------------
# castor_buf: macro digital input buffer
# ----------------------------------------------------------------------------

BUF = {
    "ports": [("A", "in"), ("Y", "out"), ("VDD", "inout"), ("VSS", "inout")],
    "params": "",
    "devices": [
        ("MN1", "n", "AB", "A", "VSS", "VSS", "0.5u", "0.13u", "1",
         "small first stage, light pin load"),
        ("MP1", "p", "AB", "A", "VDD", "VDD", "1u", "0.13u", "1",
         "twice the NMOS for a mid-rail threshold"),
        ("MN2", "n", "Y", "AB", "VSS", "VSS", "2u", "0.13u", "2",
         "drives twelve cells of one code bit"),
        ("MP2", "p", "Y", "AB", "VDD", "VDD", "4u", "0.13u", "2",
         "equal rise and fall into about 0.2 pF"),
    ],
}


# ----------------------------------------------------------------------------
# castor_midrail: self-biased mid-rail generator and precharge switches
# ----------------------------------------------------------------------------

MIDRAIL = {
    "ports": [("MID_EN", "in"), ("PRE", "in"), ("VCM", "inout"), ("XP", "inout"), ("XN", "inout"),
              ("YP", "inout"), ("YN", "inout"), ("VDD", "inout"), ("VSS", "inout")],
    "params": "",
    "devices": [
        # self-biased inverter
        ("MN", "n", "VCM", "VCM", "FOOT", "VSS", "16.8u", "0.5u", "80",
         "80 DTA units, 0.4 mA and 5 mS at tt; 50 took 21 ns at ss_cold"),
        ("MP", "p", "VCM", "VCM", "HEAD", "VDD", "59.2u", "0.5u", "80",
         "same unit ratio, so VCM tracks the cells' trip point"),

        # power-down header and footer
        ("MHP", "p", "HEAD", "MID_ENB", "VDD", "VDD", "40u", "0.13u", "16",
         "under 10 mV drop at 0.4 mA"),
        ("MFN", "n", "FOOT", "MID_EN", "VSS", "VSS", "14u", "0.13u", "8",
         "under 10 mV drop at 0.4 mA"),
        ("MIN", "n", "MID_ENB", "MID_EN", "VSS", "VSS", "0.3u", "0.13u", "1",
         "enable inverter"),
        ("MIP", "p", "MID_ENB", "MID_EN", "VDD", "VDD", "0.6u", "0.13u", "1",
         "enable inverter"),

        # precharge switches
        ("MXPN", "n", "XP", "PRE", "VCM", "VSS", "6u", "0.13u", "4",
         "Ron about 1 kohm at ss_hot, 1 ns on 0.9 pF"),
        ("MXPP", "p", "XP", "PREB", "VCM", "VDD", "6u", "0.13u", "4",
         "PMOS half of the gate"),
        ("MXNN", "n", "XN", "PRE", "VCM", "VSS", "6u", "0.13u", "4",
         "as XP"),
        ("MXNP", "p", "XN", "PREB", "VCM", "VDD", "6u", "0.13u", "4",
         "as XP"),
        ("MYPN", "n", "YP", "PRE", "VCM", "VSS", "6u", "0.13u", "4",
         "as XP"),
        ("MYPP", "p", "YP", "PREB", "VCM", "VDD", "6u", "0.13u", "4",
         "as XP"),
        ("MYNN", "n", "YN", "PRE", "VCM", "VSS", "6u", "0.13u", "4",
         "as XP"),
        ("MYNP", "p", "YN", "PREB", "VCM", "VDD", "6u", "0.13u", "4",
         "as XP"),
        ("MPN", "n", "PREB", "PRE", "VSS", "VSS", "0.5u", "0.13u", "1",
         "precharge inverter"),
        ("MPP", "p", "PREB", "PRE", "VDD", "VDD", "1u", "0.13u", "1",
         "precharge inverter"),
    ],
}

CELLS = {"castor_dta": DTA, "castor_buf": BUF, "castor_midrail": MIDRAIL}


# ----------------------------------------------------------------------------
# Writers
# ----------------------------------------------------------------------------

def attributes(name, model, w, l, ng):
    quote = lambda value: f'"{value}"' if "'" in value else value
    return (f"name={name} w={quote(w)} l={quote(l)} ng={quote(ng)} m=1 "
            f"model={model} spiceprefix=X")


def label(x, y, net, index, flip=False):
    return f"C {{lab_pin.sym}} {x} {y} 0 {1 if flip else 0} {{name=l{index} sig_type=std_logic lab={net}}}\n"


def schematic(name, cell):
    text = [HEADER, "G {}\n", "K {}\n", "V {}\n", "S {}\n", "E {}\n"]
    labels = 0
    for index, (port, direction) in enumerate(cell["ports"]):
        symbol = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[direction]
        text.append(f"C {{{symbol}}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}\n")
    for index, (dev, kind, d, g, s, b, w, l, ng, note) in enumerate(cell["devices"]):
        x, y = 400 * (index % 4), 200 * (index // 4)
        symbol, model = (NMOS, "sg13_lv_nmos") if kind == "n" else (PMOS, "sg13_lv_pmos")
        top, bottom = (d, s) if kind == "n" else (s, d)
        text.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes(dev, model, w, l, ng)}}}\n")
        for px, py, net in ((x + 20, y - 30, top), (x - 20, y, g), (x + 20, y + 30, bottom), (x + 20, y, b)):
            labels += 1
            text.append(label(px, py, net, labels, flip=(px > x and py == y)))
        text.append(f"T {{{note}}} {x - 20} {y + 50} 0 0 0.2 0.2 {{}}\n")
    return "".join(text)


def symbol(name, cell):
    inputs = [p for p in cell["ports"] if p[1] == "in"]
    others = [p for p in cell["ports"] if p[1] != "in"]
    height = 40 * max(len(inputs), len(others)) + 20
    text = [HEADER, "G {}\n"]
    params = cell["params"]
    fields = " ".join(f"{p.split('=')[0]}=@{p.split('=')[0]}" for p in params.split())
    text.append(f'K {{type=subcircuit\nformat="@name @pinlist @symname {fields}"\n'
                f'template="name=x1 {params}"\n}}\n')
    text.append("V {}\nS {}\nE {}\n")
    text.append(f"P 4 5 -80 -20 80 -20 80 {height - 20} -80 {height - 20} -80 -20 {{}}\n")
    for index, (port, direction) in enumerate(inputs):
        y = 40 * index
        text.append(f"L 4 -100 {y} -80 {y} {{}}\n")
        text.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={port} dir={direction}}}\n")
        text.append(f"T {{{port}}} -75 {y - 6} 0 0 0.2 0.2 {{}}\n")
    for index, (port, direction) in enumerate(others):
        y = 40 * index
        text.append(f"L 4 80 {y} 100 {y} {{}}\n")
        text.append(f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={port} dir={direction}}}\n")
        text.append(f"T {{{port}}} 75 {y - 6} 0 1 0.2 0.2 {{}}\n")
    text.append(f"T {{@symname}} 0 {height - 15} 0 0 0.25 0.25 {{hcenter=true}}\n")
    return "".join(text)


def main():
    for name, cell in CELLS.items():
        (HERE / f"{name}.sch").write_text(schematic(name, cell))
        (HERE / f"{name}.sym").write_text(symbol(name, cell))
    return 0


if __name__ == "__main__":
    sys.exit(main())
