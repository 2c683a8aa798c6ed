"""Where in the clock cycle the transistors' integrator peaks fall, and the peaks with the nanoseconds
after each clock edge left out: from a sine run's folder, or from a dc run at +0.6 FS beside the model."""

import argparse
import json
from pathlib import Path

import numpy as np

from storvo import bench, dc, measure, model, sine

GUARD = 5e-9            # after each clock edge, for a sine run
RESET_GUARD = 10e-9     # after each falling edge, where the comparator's reset kicks the second OTA


def report(name, trace, window, phase, period, left_out):
    index = np.flatnonzero(window)[np.argmax(np.abs(trace[window]))]
    calm = window & ~left_out
    print(f"{name}: peak {np.abs(trace[index]):.4f} V at {phase[index] * period * 1e9:.2f} ns into its cycle, "
          f"{np.abs(trace[calm]).max():.4f} V with the edge windows left out")
    return np.abs(trace[calm]).max()


def sine_run(folder):
    summary = json.loads((folder / "summary.json").read_text())
    mode, record = summary["mode"], summary["record"]
    period, start = bench.clock_period(mode), bench.first_edge(mode)
    time, (_, v1, v2) = measure.read_wrdata(folder / "sine.txt", columns=len(sine.TRACES))
    window = (time >= start + sine.DISCARD * period) & (time <= start + (sine.DISCARD + record) * period)
    phase = ((time - start) / period) % 1.0
    after_edge = (phase % 0.5) * period < GUARD
    print(f"left out: {GUARD * 1e9:.0f} ns after each clock edge")
    for name, trace in (("int1", v1), ("int2", v2)):
        report(name, trace, window, phase, period, after_edge)


def dc_run(folder, recorded):
    """The dc command's +0.6 FS run of one corner beside the model without noise at that corner."""
    period, start = bench.clock_period(1), bench.first_edge(1)
    time, (_, _, *outputs) = measure.read_wrdata(folder / f"dc_{dc.HEADROOM_LEVEL}.txt", columns=2 + len(dc.OUTPUTS))
    out1p, out1n, out2p, out2n = outputs
    first, last = dc.window(1)
    window = (time >= first) & (time <= last)
    phase = ((time - start) / period) % 1.0
    after_reset = (phase >= 0.5) & ((phase - 0.5) * period < RESET_GUARD)

    # RESET KICK
    falls = start + (np.arange(33, 289) + 0.5) * period
    before, after = falls - 0.5e-9, falls + 1.5e-9
    v2, cm2 = out2p - out2n, (out2p + out2n) / 2
    level = np.interp(before, time, v2)
    large = np.abs(level) > 0.05
    scale = np.median(np.interp(after, time, v2)[large] / level[large])
    jump = np.median(np.interp(after, time, cm2) - np.interp(before, time, cm2))
    print(f"second OTA at each falling edge: differential output times {scale:.3f}, common mode "
          f"{jump * 1e3:+.1f} mV, 1.5 ns after against 0.5 ns before (median of cycles 33 to 288)")

    # PEAKS
    corner = model.recorded_corner(recorded, "fast")
    batch = model.Model(corner.values, corner.period, corner.effects("offset")).simulate(
        288, levels=model.REFERENCE * dc.LEVELS[dc.HEADROOM_LEVEL], window=(33, 288), peaks=True)
    print(f"left out: {RESET_GUARD * 1e9:.0f} ns after each falling edge")
    for name, trace, predicted in (("int1", out1p - out1n, batch.v1_peak[0]), ("int2", v2, batch.v2_peak[0])):
        calm = report(name, trace, window, phase, period, after_reset)
        print(f"  model without noise {predicted:.4f} V, transistors over model {np.abs(trace[window]).max() / predicted:.3f}, "
              f"with the edge windows left out {calm / predicted:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="a sine run's folder, or with --model a dc run's folder")
    parser.add_argument("--model", type=Path, help="model.json of the model run at the dc run's corner")
    arguments = parser.parse_args()
    if arguments.model:
        dc_run(arguments.folder, json.loads(arguments.model.read_text()))
    else:
        sine_run(arguments.folder)


if __name__ == "__main__":
    main()
