#!/usr/bin/env python3
"""Event-driven model rate"""

import os
import statistics
import sys
import time

# Keep numpy's BLAS threads from spinning beside the loop on a shared machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

import numpy as np  # noqa: E402

from spreadclock import phase_model  # noqa: E402

WORD = 25.536
CYCLES = 1_000_000
RUNS = 5


def main():
    parameters = phase_model.typical_parameters()
    frequency = WORD * parameters.f_ref
    band = int(np.argmin(np.abs(parameters.band_frequency - frequency)))
    pair_step = parameters.dtc_table[1] - parameters.dtc_table[0]
    gain = 1 / frequency / (2 * pair_step)
    arguments = (parameters.packed(), parameters.band_frequency, parameters.kvco,
                 parameters.dtc_table, parameters.divider_table(), band,
                 round((WORD - 25) * (1 << 24)), gain)

    # Compile, or load the cached machine code, outside the timing
    print(f"model_rate: word {WORD}, band {band}, DTC gain {gain:.2f} codes a VCO period",
          flush=True)
    phase_model.fractional_loop(*arguments, 1000)

    # Time whole runs of the standalone loop
    rates = []
    for run in range(RUNS):
        start = time.perf_counter()
        errors, _ = phase_model.fractional_loop(*arguments, CYCLES)
        elapsed = time.perf_counter() - start
        rates.append(CYCLES / elapsed)
        if np.any(np.isnan(errors[1000:])):
            raise SystemExit("model_rate: a divider edge went unpaired in lock")
        print(f"model_rate: run {run + 1}, {CYCLES} reference cycles in {elapsed:.3f} s, "
              f"{rates[-1]:.0f} a second, residual {np.std(errors[1000:]) * 1e12:.2f} ps rms",
              flush=True)

    print(f"rate_cycles_per_s = {statistics.median(rates):.0f}")
    print(f"rate_lowest_cycles_per_s = {min(rates):.0f}")


if __name__ == "__main__":
    main()
