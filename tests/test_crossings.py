#!/usr/bin/env python3
import os
import shutil
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(ROOT, "crossings"))
import write_doc  # noqa: E402

sys.path.insert(0, HERE)
from tally import check, finish, raises as tally_raises  # noqa: E402

CASES = os.path.join(HERE, "cases", "crossings")


def raises(function, *arguments):
    return tally_raises(write_doc.RecordError, function, *arguments)


def section(text, title):
    start = text.index(f"\n## {title}\n")
    end = text.find("\n## ", start + 1)
    return text[start:end if end >= 0 else len(text)]


# the configuration is read from the project's root, as make crossings runs it
os.chdir(ROOT)

# RECORD OF SMALL RUNS
# gain and pdcur name different schematics, and one noise run names mixer_core among them
with tempfile.TemporaryDirectory() as folder:
    output = os.path.join(folder, "crossings.md")
    write_doc.main([CASES, output])
    with open(output) as file:
        text = file.read()
    check("run date and commit stated", "on 2026-01-01 00:00 UTC, commit abc1234" in text)
    check("gain views stated once for both runs",
          "- Schematic of bias_bank, lo_limiter, if_amp (every run)" in section(text, "gain"))
    check("pdcur views with the standard cells",
          "- Schematic of bias_bank, lo_limiter, if_amp, sg13g2_dfrbp_1, sg13g2_inv_1 and 9 more (every run)"
          in section(text, "pdcur"))
    noise = section(text, "noise")
    check("noise views differ by corner", "- Schematic of bias_bank, lo_limiter, if_amp (slow_hot_low)" in noise
          and "- Schematic of bias_bank, lo_limiter, mixer_core, if_amp (fast_cold_high), so mixer_core ran as a "
              "schematic there" in noise)
    check("mixer_core flagged only where named", "so mixer_core ran" not in section(text, "gain"))
    check("log without views says so", "- no statement of the simulated views in the log (every run)" in section(text, "loop"))
    check("figures of both corners in the gain table", "| cg_db | at least 12 | 16.89 | 18.02 |" in section(text, "gain"))
    check("failed run recorded", "| noise | fast_cold_high | ngspice failed; see build/crossings/runs/noise.fast_cold_high"
          in section(text, "Runs that gave no figure or failed"))
    check("passed runs not listed as failed", "| gain |" not in section(text, "Runs that gave no figure or failed"))
    check("sections in the configuration's order", text.index("## loop") < text.index("## noise")
          < text.index("## gain") < text.index("## pdcur"))

# REFUSED INPUTS
with tempfile.TemporaryDirectory() as folder:
    check("folder without logs refused", raises(write_doc.main, [folder, os.path.join(folder, "out.md")]))
    shutil.copy(os.path.join(CASES, "gain.slow_hot_low.log"), folder)
    check("run without date or commit refused", raises(write_doc.main, [folder, os.path.join(folder, "out.md")]))
    check("missing folder refused", raises(write_doc.main, [os.path.join(folder, "none"), os.path.join(folder, "out.md")]))
check("usage refused", raises(write_doc.main, [CASES]))

finish()
