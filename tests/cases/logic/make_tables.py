#!/usr/bin/env python3
import math
import os
import sys

# CHANNEL
# One segment's far-end step: 1 ns of flight, a 100 ps raised-cosine edge carrying half the swing and a
# first-order tail of 800 ps carrying the other half. The tail gives strong post-cursor ISI and there is no
# precursor, so the best pre tap is 0 and a post tap opens the eye. No pair couples to another, so lanes
# differ only by the model's own duty errors, sampler offsets and noise.
LEVEL = 0.025          # V, level_per_segment_v
FLIGHT = 1.0e-9
EDGE = 100e-12
TAIL_SHARE = 0.5
TAIL = 800e-12
END = 12.0e-9
GRID = 1e-12
LAUNCH = 2.0e-9        # ck1g rising edge that launches line bit 0
PAIRS = 9
OWN_PAIR = 5

# ZQ legs: one leg is 800 ohm between codes 31 and 32 for the pull-down, and the pull-up a third of a step
# weaker, so the logic settles on pd 31 and then pu 31 with an ideal comparator.
TRIM_CODE = 31

# DUTY
# Both paths step 0.5 % a code. At code 16 the main path is 0.6 % high and the clock path 1.2 % low, so an ideal
# comparator moves the main trims one code down and the clock trim two up, before any mismatch.
DUTY_STEP = 0.5
MAIN_DUTY = 0.6
CLOCK_DUTY = -1.2
DET_V_PER_PCT = 0.036
DET_OFFSET = 0.0
DET_TAU = 100e-9

# Main-path duty of the ss detector block run at every code, for the case whose neighbouring codes lie 1.0 to
# 1.5 % apart. Its detector has the same run's gain and time constant and no offset.
SS_DUTY = [-13.6026, -12.681, -12.025, -11.286, -10.727, -9.971, -9.329, -8.634, -7.435, -6.659, -5.916, -5.021,
           -4.328, -3.26, -2.187, -0.995, 0.029, 1.535, 2.945, 3.948, 5.584, 5.76, 6.775, 7.034, 9.172, 8.759,
           9.527, 9.403, 10.554, 10.421, 11.179, 11.6042]
SS_DET_V_PER_PCT = 0.0429763
SS_DET_TAU = 22.2899e-9

# CLOCK
# clock.keys puts the byte's error-free codes (10 to 21) mid-range. clock_wrap.keys moves the clock 18 codes
# earlier, so that the same eye straddles code 0 and the centre of its run wraps past code 31. clock_skew.keys
# holds clkb two codes late against clk, a skew of the DRAM end that the clock trim must take out, and
# clock_far.keys eight codes late, beyond the trim's reach. clock_half.keys moves the clock half a code earlier,
# which gives the byte an error-free run of an even number of codes, so that its centre falls between two.
CLK_RISE = 0.8125e-9
WRAP_SHIFT = 18
HALF_SHIFT = 0.5
PHASE_STEP = 31.25e-12
SKEW_CODES = 2
FAR_CODES = 8


def step(t):
    if t <= 0:
        return 0.0
    edge = 0.5 - 0.5 * math.cos(math.pi * min(t, EDGE) / EDGE)
    tail = 1 - math.exp(-t / TAIL)
    return 2 * LEVEL * ((1 - TAIL_SHARE) * edge + TAIL_SHARE * tail)


def offset_name(offset):
    if offset == 0:
        return "0"
    return ("m" if offset < 0 else "p") + str(abs(offset))


def number(value):
    return "0" if value == 0 else "%.6g" % value


def write_edges(folder):
    offsets = range(1 - OWN_PAIR, PAIRS - OWN_PAIR + 1)
    names = ["time_s"]
    for offset in offsets:
        for kind in ("rise_even_", "fall_even_", "rise_odd_", "fall_odd_"):
            names.append(kind + offset_name(offset))
    others = " 0" * (4 * (len(offsets) - 1))
    before = " 0" * (4 * (0 - offsets[0]))
    after = " 0" * (4 * offsets[-1])
    rows = int(round(END / GRID))
    with open(os.path.join(folder, "edges.txt"), "w") as table:
        table.write("# synthetic channel of the logic bench, written by make_tables.py\n")
        table.write(" ".join(names) + "\n")
        for i in range(rows + 1):
            t = i * GRID
            v = step(t - FLIGHT)
            own = " ".join(number(x) for x in (v, -v, v, -v))
            table.write("%s%s %s%s\n" % (number(t), before, own, after))
    assert len(others) == len(before) + len(after)
    with open(os.path.join(folder, "edges.keys"), "w") as keys:
        keys.write("# synthetic channel of the logic bench, written by make_tables.py\n")
        keys.write("launch_s = %g\n" % LAUNCH)
        keys.write("pu_code = %d\npd_code = %d\n" % (TRIM_CODE, TRIM_CODE))
        keys.write("pairs = %d\nown_pair = %d\n" % (PAIRS, OWN_PAIR))
        keys.write("level_per_segment_v = %g\n" % LEVEL)


def write_legs(folder):
    with open(os.path.join(folder, "legs.txt"), "w") as table:
        table.write("# synthetic trim legs of the logic bench, written by make_tables.py\n")
        table.write("code pu_ohm pd_ohm\n")
        for code in range(64):
            pd = 800 * (1 + 0.01 * (TRIM_CODE + 0.5 - code))
            pu = 800 * (1 + 0.01 * (TRIM_CODE + 0.8 - code))
            table.write("%d %.4f %.4f\n" % (code, pu, pd))


def write_clock(folder, name, rise, skew=0.0):
    rise = rise % 1e-9
    with open(os.path.join(folder, name), "w") as keys:
        keys.write("# synthetic sampler clocks of the logic bench, written by make_tables.py\n")
        keys.write("clk_rise_s = %.6g\n" % rise)
        keys.write("clk_fall_s = %.6g\n" % ((rise + 0.5e-9 + skew) % 1e-9))
        keys.write("clkb_rise_s = %.6g\n" % ((rise + 0.5e-9 + skew) % 1e-9))
        keys.write("clk_slope_v_per_s = 5e9\n")
        keys.write("clk_far_amplitude_v = 0.3\n")
        keys.write("clk_far_rise_s = %.6g\n" % ((rise - 0.3e-9) % 1e-9))
        keys.write("clk_far_fall_s = %.6g\n" % ((rise + 0.2e-9) % 1e-9))


def write_duty(folder):
    with open(os.path.join(folder, "duty.txt"), "w") as table:
        table.write("# synthetic duty trims of the logic bench, written by make_tables.py\n")
        table.write("code main_duty_pct clock_duty_pct\n")
        for code in range(32):
            step = DUTY_STEP * (code - 16)
            table.write("%d %.4f %.4f\n" % (code, MAIN_DUTY + step, CLOCK_DUTY + step))
    with open(os.path.join(folder, "duty.keys"), "w") as keys:
        keys.write("# synthetic duty detector of the logic bench, written by make_tables.py\n")
        keys.write("det_v_per_pct = %g\ndet_offset_v = %g\ndet_offset_clock_v = %g\ndet_tau_s = %g\n"
                   % (DET_V_PER_PCT, DET_OFFSET, DET_OFFSET, DET_TAU))


def write_duty_ss(folder):
    with open(os.path.join(folder, "duty_ss.txt"), "w") as table:
        table.write("# ss duty steps of the logic bench, written by make_tables.py\n")
        table.write("code main_duty_pct clock_duty_pct\n")
        for code, pct in enumerate(SS_DUTY):
            table.write("%d %.4f %.4f\n" % (code, pct, pct))
    with open(os.path.join(folder, "duty_ss.keys"), "w") as keys:
        keys.write("# ss duty detector of the logic bench, written by make_tables.py\n")
        keys.write("det_v_per_pct = %g\ndet_offset_v = 0\ndet_offset_clock_v = 0\ndet_tau_s = %g\n"
                   % (SS_DET_V_PER_PCT, SS_DET_TAU))


def write_sampler(folder):
    with open(os.path.join(folder, "sampler.keys"), "w") as keys:
        keys.write("# synthetic sampler of the logic bench, written by make_tables.py\n")
        keys.write("aperture_s = 20e-12\naperture_width_s = 15e-12\ndecision_s = 120e-12\n")


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
    os.makedirs(folder, exist_ok=True)
    write_edges(folder)
    write_legs(folder)
    write_sampler(folder)
    write_duty(folder)
    write_duty_ss(folder)
    write_clock(folder, "clock.keys", CLK_RISE)
    write_clock(folder, "clock_wrap.keys", CLK_RISE - WRAP_SHIFT * PHASE_STEP)
    write_clock(folder, "clock_skew.keys", CLK_RISE, SKEW_CODES * PHASE_STEP)
    write_clock(folder, "clock_far.keys", CLK_RISE, FAR_CODES * PHASE_STEP)
    write_clock(folder, "clock_half.keys", CLK_RISE - HALF_SHIFT * PHASE_STEP)


if __name__ == "__main__":
    main()
