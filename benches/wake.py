#!/usr/bin/env python3
# ==============================================================================
# wake.py    first conversions after power-down release, two releases side by side
# ==============================================================================
"""The wake bench: the first conversion after a power-down release against a
settled one, the start after release and the common-mode settling.

Two runs of benches/wake.spice are started side by side by
runs.run_side_by_side, each from power-up with PD high:

- release A falls 37 ns after a clock edge, the latest start that READY
  gives. Its first frame and the next one, the settled reference, are read,
  and its common-mode waveforms give cm_settle_ns.
- release B falls 0.5 ns before the clock edge that the synchroniser samples,
  the earliest start that READY gives, and its first frame is read.

The figures come from measure.wake. Any failed run, or a value left out,
prints why and exits non-zero, with no figure.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import runs  # noqa: E402

DECK = os.path.join("benches", "wake.spice")

# (folder, PD release, PD again after the last frame's hold cycle, codes read)
RELEASES = (
    ("release_a", 137e-9, 7810e-9, 2),
    ("release_b", 999.5e-9, 5210e-9, 1),
)


def gather(logs):
    """The values that measure.wake reads, from the logs of release A and B."""
    if len(logs) != len(RELEASES):
        raise runs.BenchError(f"{len(logs)} logs for {len(RELEASES)} releases")
    a, b = (measure.read_values(text) for text in logs)
    return {
        "code_first_a": measure.need(a, "code_1"),
        "code_settled": measure.need(a, "code_2"),
        "start_a_ns": measure.need(a, "start_ns"),
        "release_a_s": measure.need(a, "release_s"),
        "busy_a_s": measure.need(a, "busy_s"),
        "code_first_b": measure.need(b, "code_1"),
        "start_b_ns": measure.need(b, "start_ns"),
    }


def plan():
    return [(name, f"wake {name}", {"trel": release, "tdown": down, "codes": codes})
            for name, release, down, codes in RELEASES]


if __name__ == "__main__":
    sys.exit(runs.main("wake.py", DECK, plan, gather,
                       lambda values, folders: measure.wake(values, folders[0])))
