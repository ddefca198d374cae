# Synthetic wrdata records

import numpy as np

STEP_S = 20e-12
RECORD_S = 2.25e-6
SETTLE_S = 0.25e-6


def tone_record(tones, step=STEP_S, duration=RECORD_S, offset_v=0.0):
    count = round(duration / step) + 1
    time = np.arange(count) * step
    value = np.full(count, offset_v)
    for amplitude, frequency, phase in tones:
        value += amplitude * np.cos(2 * np.pi * frequency * time + phase)

    # Add a start-up transient that the window must leave out
    value[time < 0.8 * SETTLE_S] += 0.5
    return time, value


def write_record(path, time, value, names=("time", "vout")):
    # Write as wrdata does with wr_singlescale and wr_vecnames.
    with open(path, "w") as record:
        if names:
            record.write(" " + "".join(f"{name:<16s}" for name in names) + "\n")
        np.savetxt(record, np.column_stack((time, value)), fmt=" %.8e ")
    return path
