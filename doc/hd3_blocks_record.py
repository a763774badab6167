#!/usr/bin/env python3
# ============================================================================
# hd3_blocks_record.py   Record of the filter's HD3 by block
# ============================================================================
# Usage: hd3_blocks_record.py RUN_FOLDER RECORD
# RUN_FOLDER holds the command.log of the hd3_blocks bench at one corner.

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "records"))
import hd3_blocks  # noqa: E402

NAMES = {
    "gin": "Gin (castor_gm, ws 1, and its input gates)",
    "gates": "Input transmission gates of Gin",
    "g1": "G1 (castor_integ xint1, extracted)",
    "g2": "G2 (castor_integ xint2, extracted)",
    "gd": "GD (castor_gm, ws 1.38)",
    "cmfb": "Common-mode pairs (castor_cmfb)",
    "midrail": "castor_midrail",
}

SHORT = {
    "gin": "Gin",
    "gates": "the input transmission gates",
    "g1": "G1",
    "g2": "G2",
    "gd": "GD",
    "cmfb": "the common-mode pairs",
    "midrail": "castor_midrail",
}

# A block sets the HD3 alone if it comes within this of the whole filter
# with every other block linear
ALONE_DB = 3.0
# Changes smaller than this are read as no change
NEGLIGIBLE_DB = 0.5
# Blocks this close to the largest share are named beside it
SHARE_DB = 6.0


class RecordError(Exception):
    pass


def figures(text):
    """HD3 and response errors of every run, each printed exactly once."""
    table = {}
    for name, _ in hd3_blocks.RUNS:
        row = {}
        for key, pattern in (("hd3_db", "hd3_%s_db"), ("response", "response_error_%s"),
                             ("harmonic", "harmonic_response_error_%s")):
            try:
                row[key] = hd3_blocks.printed(text, pattern % name)
            except hd3_blocks.BenchError as error:
                raise RecordError(str(error))
            if not math.isfinite(row[key]):
                raise RecordError("%s: not a number" % (pattern % name))
        table[name] = row
    try:
        code = hd3_blocks.printed(text, "code_in_use")
    except hd3_blocks.BenchError as error:
        raise RecordError(str(error))
    return int(code), table


def harmonic_pct(hd3_db):
    return 100.0 * 10.0 ** (-hd3_db / 20.0)


def names(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def conclusion(table):
    whole = table["transistors"]["hd3_db"]
    alone = sorted(hd3_blocks.SINGLE, key=lambda block: table["only_" + block]["hd3_db"])
    first = alone[0]
    first_db = table["only_" + first]["hd3_db"]
    second_db = table["only_" + alone[1]]["hd3_db"]
    lines = []
    if first_db - whole <= ALONE_DB and second_db - whole > ALONE_DB:
        lines.append(f"{SHORT[first][0].upper() + SHORT[first][1:]} sets the filter's HD3. With every other "
                     f"block linear the filter gives {first_db:.1f} dB against {whole:.1f} dB.")
    else:
        close = [f"{SHORT[block]} ({table['only_' + block]['hd3_db']:.1f} dB)" for block in alone[1:]
                 if table["only_" + block]["hd3_db"] - first_db <= SHARE_DB]
        lines.append(f"No single block sets the filter's HD3. The largest share comes from {SHORT[first]}, "
                     f"with which alone on transistors the filter gives {first_db:.1f} dB "
                     f"({harmonic_pct(first_db):.3f}% against {harmonic_pct(whole):.3f}% for the whole "
                     "filter)" + (f", and the next from {names(close)}." if close else "."))
    rise = {block: table[block]["hd3_db"] - whole for block in hd3_blocks.SINGLE}
    highest = max(rise.values())
    largest = [SHORT[block] for block in hd3_blocks.SINGLE if highest - rise[block] < NEGLIGIBLE_DB]
    each = " each" if len(largest) > 1 else ""
    lines.append(f"Linearising {names(largest).replace(' and ', ' or ')} alone raises the figure most, "
                 f"by {highest:.1f} dB{each}.")
    both = table["gin_cmfb"]["hd3_db"]
    lines.append(f"With Gin and the common-mode pairs both linear the filter gives {both:.1f} dB, "
                 f"the share of G1, G2, GD and castor_midrail together.")
    quiet = [SHORT[block] for block in hd3_blocks.SINGLE if abs(rise[block]) < NEGLIGIBLE_DB]
    if quiet:
        lines.append(f"Linearising {names(quiet)} moves the figure by less than {NEGLIGIBLE_DB} dB.")
    lines.append(f"With every block linear the filter gives {table['all']['hd3_db']:.1f} dB, the floor "
                 "of the method at this step.")
    return " ".join(lines)


def wrap(text, width=78):
    words = text.split()
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    if line:
        lines.append(line)
    return lines


def record(code, table, corner):
    whole = table["transistors"]["hd3_db"]
    response = max(row["response"] for row in table.values())
    harmonic = max(row["harmonic"] for row in table.values())
    lines = [
        ".. Generated by doc/hd3_blocks_record.py from the hd3_blocks bench of",
        "   records/castor_gmc_hd3_blocks.toml (make hd3-blocks, which runs",
        f"   signoff sim records/castor_gmc_hd3_blocks.toml hd3_blocks --corner {corner}).",
        "",
        "HD3 of the filter by block",
        "==========================",
        "",
        "1 Method",
        "--------",
        "",
    ]
    lines += wrap(
        f"The third harmonic of the differential output is measured at 300 mVpp and 30 MHz at {corner}, "
        f"code {code} (the code in use), on a diagnostic copy of the filter in which chosen blocks are "
        "replaced by linear equivalents. An equivalent is a network of ideal linear elements (VCCS, VCVS, "
        "CCCS and capacitors) with the block's admittance matrix at 30 MHz and its operating-point "
        "currents, both measured in place in the same bench run. The equivalents serve this diagnosis "
        "only and never stand in a product bench. Every run simulates the extracted integrators, the "
        "other blocks from their schematics, the 500 ohm source and the 0.1 pF ADC load, at a 50 ps "
        "maximum step. The hd3 bench of the sign-off run can use another step, so its figure can differ "
        "from the first row below by the step. No other corner was run for this record.")
    lines.append("")
    lines += wrap(
        f"Each run's small-signal response at 30 MHz lies within {response:.1e} of the transistors' "
        f"(relative, worst of all runs). At 90 MHz, where the equivalents are not fitted, it lies within "
        f"{harmonic:.1e}, which moves the third harmonic's path by at most "
        f"{20 * math.log10(1 + harmonic):.2f} dB.")
    lines += ["", "2 One block linear", "------------------", ""]
    lines += wrap("The table gives HD3 in dB below the fundamental with one block linear and every "
                  "other block on transistors.")
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - Block linear", "     - HD3 (dB)", "     - Change (dB)",
              "   * - None (transistors)", f"     - {whole:.2f}", "     -"]
    for block in hd3_blocks.SINGLE:
        value = table[block]["hd3_db"]
        lines += [f"   * - {NAMES[block]}", f"     - {value:.2f}", f"     - {value - whole:+.2f}"]
    lines += ["", "3 One block on transistors", "--------------------------", ""]
    lines += wrap("The table gives HD3 with one block on transistors and every other block linear, and "
                  "the third harmonic as a share of the fundamental. For Gin's input gates, the rest of "
                  "Gin is linear too. The shares add with their phases, so they need not sum to the whole "
                  "filter's.")
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - Block on transistors", "     - HD3 (dB)", "     - Third harmonic (%)"]
    for name, label, value in (
            [("transistors", "Every block", whole)]
            + [("only_" + block, NAMES[block], table["only_" + block]["hd3_db"]) for block in hd3_blocks.SINGLE]
            + [("gin_cmfb", "G1, G2, GD and castor_midrail", table["gin_cmfb"]["hd3_db"]),
               ("all", "None (every block linear)", table["all"]["hd3_db"])]):
        lines += [f"   * - {label}", f"     - {value:.2f}", f"     - {harmonic_pct(value):.4f}"]
    lines += ["", "4 Conclusion", "------------", ""]
    lines += wrap(conclusion(table))
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: hd3_blocks_record.py RUN_FOLDER RECORD")
    folder, target = arguments
    corner = os.path.basename(os.path.normpath(folder))
    try:
        with open(os.path.join(folder, "command.log")) as log:
            code, table = figures(log.read())
    except (OSError, RecordError) as error:
        sys.exit(f"hd3_blocks_record: {error}")
    with open(target, "w") as output:
        output.write(record(code, table, corner))


if __name__ == "__main__":
    main(sys.argv[1:])
