# Margin bench settling

The margin bench reads the differential offset at the receiver pad for offset codes -4 to +4, with the codes of each segment taken from `wphy_segments` and the transistor driver on the long channel. Its first form did not settle, and it cost three times its CPU budget. All figures here are from transistors with the extracted cursor_path, `signoff sim` of the bench at tt in a scratch configuration, runs under `margin/`.

## First form

One transient with the bench clocks running and the word held at 0x55, so that the line carried the 1 GHz clock pattern. The codes walked up from -4 to +4, 6 ns each (12 ns for the first), and each was read as the mean over the last 4 ns, which holds whole periods of the pattern.

Run `margin/proto_tt` read 219.2 and 214.5 mV at +4 and -4 and no reversal, but the readings were still moving:

- After the step to +1 the receiver's mean over successive periods was 52.2, 57.4, 60.0, 61.7 and 62.9 mV, still climbing 1.2 mV a nanosecond 5 ns after the change.
- The transmitter pad moved the other way (118.6 to 110.9 mV over the same periods), and its step came out at 66.0 mV a code against 55 at the receiver. At DC the two differ only by the channel's 3 Ω a conductor, about 6 %.
- The two halves of a window differed by up to 11.9 mV, and the common mode at the first code was 50 mV short of its final value.

The run took 593 CPU s for 60 ns, about 10 s a nanosecond on a loaded machine, against a budget of about 200 s a corner.

## Cause

The long channel's skin model puts, every eight sections, 0.955 Ω in parallel with 30.4 nH in each conductor, a time constant of 32 ns. A step at the driver first sees those 15.3 Ω a conductor in series, and they fade as the inductors take the current, so the far end creeps up by some 15 % of the step over about 100 ns. The dielectric branches (305 kΩ with 26 fF, 8 ns) add little. The specification's offset is a DC figure, and training holds a code for some 190 ns (8 words of settling, then at least 254 bits counted). With the serialiser clocked, five time constants a code would have cost about four CPU hours a corner.

## Fix

The bench clocks now run for two ck250 periods, until the held word has reached the segments, and then stop. With the serialiser static the main cursor holds the odd stream (0) while ck1g is low and the even stream (1) after one more ck1g edge, so both polarities come from one pass through the serialiser. The codes walk up at the first polarity and down at the second, 130 ns a code and 240 ns after power-up and after the polarity change, with time steps of up to 5 ns once a step has settled. Each code is read over 20 ns ending 1 ns before the next change, and the offset is the mean of its two polarities. That mean takes out the data set, which is 13 segments at the odd codes and 12 at the even ones, and the small lag of the walk up cancels against the lag of the walk down.

Note that at one polarity the step from -4 to -3 does not move the pad at all, because segment 15 goes from driving the negative offset to sending main at the same level. The other polarity carries the whole step.

| run (tt) | clocks | offset at +4 / -4 | steps at the receiver | drift in a window | CPU |
|---|---|---|---|---|---|
| `margin/proto_tt` | running, 1 GHz pattern | 219.2 / 214.5 mV | 50.4 to 59.3 mV | 11.9 mV | 593 s |
| `margin/tt_nobypass` | stopped, 130 ns a code | 218.05 / 218.13 mV | 53.8 to 55.0 mV | 0.16 mV | 216 s |
| `margin/bypass` | the same with `.options bypass=1` | 218.05 / 218.12 mV | 53.8 to 55.0 mV | 0.16 mV | 179 s |

The transmitter step is now 58.0 mV a code, 6.6 % above the receiver's, as the channel's DC resistance predicts. The CPU figures were taken with six to ten other simulations on the machine's eight cores.

The bench as committed, with bypass, read these at the three corners (runs `margin/tt`, `margin/ss`, `margin/ff`):

| corner | pu, pd | offset at +4 / -4 | steps at the receiver | transmitter step | largest common-mode shift | data level odd / even | CPU |
|---|---|---|---|---|---|---|---|
| tt | 20, 21 | 218.05 / 218.12 mV | 53.8 to 55.0 mV | 58.0 mV | 0.43 mV | 1.082 | 177 s |
| ss | 36, 45 | 223.03 / 223.10 mV | 54.0 to 57.2 mV | 58.8 mV | -0.21 mV | 1.081 | 131 s |
| ff | 8, 5 | 209.65 / 209.73 mV | 52.2 to 52.7 mV | 56.4 mV | 0.36 mV | 1.082 | 185 s |

The data level at the odd codes is 13/12 (1.083) of that at the even ones, as the segment map intends, while the common mode stays within half a millivolt of code 0 and the steps stay even.
