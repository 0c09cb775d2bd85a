# -----------------------------------------------------------------------------
# make_lock_tail.py   writes lock_tail.txt, a locked ref_clk and fb record
# -----------------------------------------------------------------------------
from pathlib import Path

PERIOD = 20e-9
START = 3e-9
EARLY = 25e-12
RISE = 100e-12


def clock(time, delay):
    if time < delay - RISE / 2:
        return 0.0
    phase = (time - delay + RISE / 2) % PERIOD
    if phase < RISE:
        return 1.8 * phase / RISE
    if phase < PERIOD / 2:
        return 1.8
    if phase < PERIOD / 2 + RISE:
        return 1.8 * (1 - (phase - PERIOD / 2) / RISE)
    return 0.0


lines = ["# lock_tail.txt   written by make_lock_tail.py: feedback 25 ps early", "# time ref_clk fb"]
time = 0.0
while time < 20 * PERIOD + 5e-9:
    lines.append(f"{time:.6e} {clock(time, START):.4f} {clock(time, START - EARLY):.4f}")
    near = min(abs((time - START) % (PERIOD / 2)), PERIOD / 2 - abs((time - START) % (PERIOD / 2)))
    time += 10e-12 if near < 0.5e-9 else 400e-12
Path(__file__).with_name("lock_tail.txt").write_text("\n".join(lines) + "\n")
