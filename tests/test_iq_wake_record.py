#!/usr/bin/env python3
import os
import shutil
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import iq_wake_record  # noqa: E402

sys.path.insert(0, HERE)
from tally import check, finish, raises as tally_raises  # noqa: E402

CASES = os.path.join(HERE, "cases", "iq_wake")


def raises(function, *arguments):
    return tally_raises(iq_wake_record.RecordError, function, *arguments)


# READING A LOG
figures, reason = iq_wake_record.read_log(os.path.join(CASES, "typical.log"), "typical")
check("figures of a finished run", reason is None and abs(figures["cg_q_db"] - 17.69) < 1e-9)
check("a run of another corner is not taken", iq_wake_record.read_log(os.path.join(CASES, "typical.log"), "slow")[0] is None)
figures, reason = iq_wake_record.read_log(os.path.join(CASES, "slow.log"), "slow")
check("a stopped run gives its reason", figures is None and "Timestep too small" in reason and "exit status 1" in reason)
check("a missing log is no run", iq_wake_record.read_log(os.path.join(CASES, "none.log"), "fast")[0] is None)

# LIMITS
fast, _ = iq_wake_record.read_log(os.path.join(CASES, "fast.log"), "fast")
check("a common-mode error of 24.5 mV is a miss", any("Q CM error" in miss for miss in iq_wake_record.misses(fast)))
check("the same on I is a miss too", any("I CM error" in miss for miss in iq_wake_record.misses(
    {**fast, "wake_cm_err_q_mv": 0.1, "wake_cm_err_i_mv": 24.5})))
check("a VCE of 1.51 V is a miss", iq_wake_record.misses({**fast, "wake_cm_err_q_mv": 0.1, "wake_vce_max_v": 1.51}))
check("figures within their limits give no miss", not iq_wake_record.misses({**fast, "wake_cm_err_q_mv": 0.1}))

# THE RECORD
with tempfile.TemporaryDirectory() as folder:
    document = os.path.join(folder, "iq_wake.md")
    iq_wake_record.write_record(CASES, document)
    with open(document) as file:
        text = file.read()
    check("record names its commit and date", "commit 0123abc" in text and "2026-12-24 15:10 UTC" in text)
    check("the stopped corner stays in the record", "| slow | failed" in text and "Timestep too small" in text)
    check("a miss is written out", "Q CM error at 2 us 24.5000 against at most 20" in text)
    check("a passing corner says so", "- typical: gain within 1 dB" in text)

    bare = os.path.join(folder, "bare")
    os.mkdir(bare)
    check("a run with no date or commit is refused", raises(iq_wake_record.write_record, bare, document))
    shutil.copy(os.path.join(CASES, "date.txt"), bare)
    shutil.copy(os.path.join(CASES, "commit.txt"), bare)
    check("a run with no logs is refused", raises(iq_wake_record.write_record, bare, document))
    with open(os.path.join(bare, "typical.log"), "w") as file:
        file.write("iq_wake typical: cg_i_db=17.7, cg_q_db=seventeen\n")
    figures, reason = iq_wake_record.read_log(os.path.join(bare, "typical.log"), "typical")
    check("a garbled figure is no figure", figures is None and "seventeen" in reason)

finish()
