# Conduction angle

The PA classes A, AB, B and C differ only in the conduction angle alpha, the part of each period in which the transistor carries current (Power Amplifiers, Section 16.2). With an output network that passes only the fundamental, the collector current is a cosine clipped at zero, a pulse of peak Imax, and its Fourier series gives the DC current and the fundamental (Eq. 16.3) and from them the collector efficiency at a swing V1/VCC (Eq. 16.4). `akelay/analysis/conduction.py` holds these equations, the n-th harmonic of the same pulse and the efficiency in back-off. We check it against the chapter's printed figures, against a sampled pulse and against an ngspice transient of an ideal clipped transconductor.

## The equations

| Function | Gives |
|---|---|
| `dc(alpha)`, `fundamental(alpha)` | IDC and I1 of Eq. 16.3, per unit of Imax |
| `harmonic(alpha, n)` | the cosine coefficient of harmonic n, signed, from the Fourier series of the pulse |
| `harmonic_dbc(alpha, n)` | harmonic n against the fundamental, dBc |
| `efficiency(alpha, swing)` | Eq. 16.4 |
| `current_against_class_a_db(alpha)` | 20 log10(2 I1/Imax), the curve of Figure 16.2b |
| `power_against_class_a_db(alpha)` | the output power against class A at the same Imax and full swing, 10 log10(2 I1/Imax) |
| `backoff(alpha, backoff_db)` | drive, angle, swing and efficiency below full swing with the bias and load held |

Narrow pulses lose digits in the closed forms, because the Fourier series subtracts terms of order alpha to leave a result of order alpha cubed. Below a half angle of 0.01 rad the DC and fundamental use their Taylor series and the harmonics a 16-point Gauss-Legendre integral of the pulse, and the tests hold both sides of that edge to 1e-8 of each other.

An angle outside (0, 360] degrees, a swing that is not a finite number in (0, 1], a harmonic order below 1 and a negative back-off are refused. The command line prints one line and exits with status 2 for each:

```
python -m akelay.analysis.conduction --angle 240 --swing 1 [--harmonic 5] [--backoff-db 9.6]
python -m akelay.analysis.conduction --sweep
```

`--sweep` prints Figure 16.2b from 20 to 360 degrees in steps of 10 and plots it at 1-degree steps into `build/conduction_angle.png` (or `$AKELAY_BUILD`), which is not committed.

At full swing the equations give the figures below. Where the chapter prints a figure (efficiency at 120, 180, 240 and 360 degrees, +0.61 and -2.14 dB against class A, H2 at 180 and 240 degrees), the code gives it to the chapter's printed digits. The chapter prints no figure at 300 degrees. `tests/test_conduction.py` holds every cell of this table to its printed digits.

| alpha (deg) | IDC/Imax | I1/Imax | Efficiency (%) | Against class A, Figure 16.2b (dB) | At full swing (dB) | H2 (dBc) | H3 (dBc) |
|---|---|---|---|---|---|---|---|
| 120 | 0.21800 | 0.39100 | 89.68 | -2.136 | -1.068 | -3.04 | -9.06 |
| 180 | 0.31831 | 0.50000 | 78.54 | 0.000 | 0.000 | -7.44 | vanishes |
| 240 | 0.40600 | 0.53633 | 66.05 | +0.609 | +0.305 | -15.32 | -21.34 |
| 300 | 0.47204 | 0.52045 | 55.13 | +0.348 | +0.174 | -31.27 | -32.52 |
| 360 | 0.50000 | 0.50000 | 50.00 | 0.000 | 0.000 | vanishes | vanishes |

## Power against class A

Figure 16.2b labels its dB curve as the output power relative to class A with the same peak current, and the chapter reads +0.61 dB at 240 degrees and -2.14 dB at 120 degrees from it. Those figures are 20 log10 of the fundamental current ratio, which is the power ratio into one fixed load resistance. At full swing, which is the condition of the figure, each class needs its own load VCC/I1, and Pout = VCC I1/2 is proportional to I1. The power ratio is then half as many dB, +0.305 dB at 240 degrees. The bench below confirms it: with Imax held at 20 mA and each load sized for V1 = VCC, the 240 degree run delivers +0.3046 dB against the 360 degree run. We keep both functions and name the chapter's curve by what it is (design review C1).

## Back-off

The chapter scales the swing down to get Eq. 16.7. We hold the bias and the load and scale the drive, so the angle moves with the drive. Eq. 16.7 is what this gives for class A and class B, and for the other classes the angle opens or closes:

| Full-drive alpha (deg) | Back-off (dB) | Angle at that drive (deg) | Efficiency (%) | Eq. 16.4 at the full-drive angle and the reduced swing (%) |
|---|---|---|---|---|
| 360 | 9.6 | 360 | 5.5 | 16.6 |
| 180 | 9.6 | 180 | 26.0 | 26.0 |
| 240 | 3 | 295.8 | 39.5 | 46.8 |
| 240 | 9.6 | 360 | 8.8 | 21.9 |
| 120 | 9.6 | 90.2 | 31.1 | 29.7 |

A class-AB stage falls back into class A as the drive drops, so its efficiency in back-off approaches class A's and not class B's. The last column, the chapter's scaling at a fixed angle, overstates it by a factor of 2.5 at 9.6 dB. `tests/test_conduction.py` checks `backoff` against a sampled drive with the bias held, at four points.

## The ideal transconductor bench

`benches/conduction.sp` is a study bench with ideal elements and no PDK models. A behavioural source conducts gm (0.2 S) times the drive above a threshold, and the drive's bias and amplitude are set from alpha so that Imax is 20 mA at every angle. VCC (2.0 V) feeds the collector through the inductor of a parallel tank at 2.44 GHz with a loaded Q of 25, whose resistor is VCC/I1 from Eq. 16.3, so the fundamental swings the collector by VCC. The tank leaves the second harmonic of the collector voltage 31.5 dB below the current's own. The run is 100 periods at a step of at most T/2000 and the last 10 periods are measured.

`benches/conduction_post.py --angle A ...` runs the deck once per angle in its own folder under `build/conduction/`, two at a time. It reads the conduction angle from the transconductor current (the time above 1e-8 of the peak, with every crossing interpolated between time points), Imax, the supply's DC current and power, the fundamental power in the load from the phasors of its voltage and current, the swing, and H2 and H3 of the current. It prints them beside Eq. 16.3 and 16.4 at the measured angle and swing. A table that has not settled (V1 moving by more than 1e-4 between the two halves of the window) or whose supply power does not equal the device's and the load's to 1e-4 is refused, and `--max-pp X` (default 0.3) fails any efficiency more than X points from Eq. 16.4.

`.venv/bin/python benches/conduction_post.py --angle 120 180 240 300 360`, run on 2026-12-23 at 20:56 UTC on commit e5bd48c (ngspice-45, 0.7 to 1.1 s of transient per angle), printed:

| Requested (deg) | Measured (deg) | Swing | Efficiency (%) | Eq. 16.4 (%) | Difference (points) | IDC/Imax, difference (points) | H2 (dBc), Eq. 16.3 | H3 (dBc), Eq. 16.3 | Pout against 360 (dB) |
|---|---|---|---|---|---|---|---|---|---|
| 120 | 120.240 | 0.999993 | 89.680 | 89.642 | +0.038 | -0.042 | -3.036, -3.049 | -9.057, -9.101 | -1.068 |
| 180 | 180.167 | 0.999993 | 78.539 | 78.505 | +0.034 | -0.027 | -7.444, -7.460 | -146.8, -64.2 | 0.000 |
| 240 | 240.120 | 0.999993 | 66.050 | 66.026 | +0.024 | -0.016 | -15.323, -15.345 | -21.344, -21.350 | +0.305 |
| 300 | 300.240 | 0.999993 | 55.126 | 55.091 | +0.035 | -0.020 | -31.272, -31.370 | -32.522, -32.609 | +0.174 |
| 360 | 360.000 | 0.999993 | 49.999 | 50.000 | -0.000 | 0.000 | vanishes | vanishes | 0 |

The measured angle reads 0.12 to 0.24 degrees wide of the requested one. The ideal pulse has a kink at each edge, and the crossing interpolated between the last point at zero and the first point above it lies up to one step (0.18 degrees) outside the true edge. That bias, not the tank, makes nearly all of the 0.02 to 0.04 points of difference, because the equations are evaluated at the wider measured angle. Near the third-harmonic null at 180 degrees the equation's H3 follows the angle error, so no difference is printed where the equation is below -60 dBc. `tests/test_conduction_bench.py` runs the 180, 240 and 360 degree cases in CI and holds the class B and class AB efficiencies within 0.3 points of Eq. 16.4.

Note that the efficiency comparison checks the shape of the current and the load's share of its fundamental, not the voltage scale, because Eq. 16.4 is linear in the measured swing. The swing of 1 is held by its own test.

## The core

The comparison with the PA core waits for the pa_tran bench. `spectrum.conduction_angle` with a fraction of 0.01 is the reading that it will use for Q1. Until then we have one probe: `benches/pa_time_step.sp` at typ and rated drive (0 dBm available, ideal VT and VB2, `benches/pa_network.inc`), run on 2026-12-23 at T/200 and T/400 on a copy of `build/pa_core.series.spice` (commit 7bbf7da) with a 0 V source in each collector lead of Q1 and in each collector and base lead of Q2, read with the functions above over the last 10 of 80 periods:

| Figure | T/200 | T/400 | 2 f(T/200) - f(T/400) |
|---|---|---|---|
| Q1's conduction angle, 1 % of its peak (deg) | 289.3 | 287.6 | 290.9 |
| Q1's peak and least collector current (mA) | 51.8, -1.01 | 51.8, -0.99 | |
| I1/IDC of Q1's current (clipped cosine at that angle) | 1.205 (1.136) | 1.206 (1.142) | |
| H2, H3 of Q1's current (clipped cosine) (dBc) | -26.5, -14.3 (-27.3, -29.1) | -26.5, -14.2 (-26.8, -28.6) | |
| Collector voltage, least and greatest (V) | 0.502, 4.621 | 0.506, 4.597 | |
| Collector swing V1/VPA | 0.792 | 0.790 | 0.794 |
| Eq. 16.4 at Q1's angle and that swing (%) | 45.0 | 45.1 | 44.9 |
| Fundamental of Q1, Q2's collector and Q2's base current (mA) | 30.1, 19.3, 16.7 | 30.1, 19.3, 16.2 | |
| Q1's fundamental current against the collector voltage, over PDC (%) | 46.0 | 47.4 | 44.6 |
| Q2's fundamental collector current against the collector voltage, over PDC (%) | 32.6 | 33.1 | 32.1 |
| Load at the collector, V1 over Q2's fundamental collector current (ohm) | 81.7 + j8.1 | 81.7 + j8.1 | |
| Collector efficiency to the 50 ohm load, Pout/PDC (%) | 29.6 | 30.0 | 29.1 |

The core is a class-AB stage of about 290 degrees, and the four shares of its loss against the chapter's class-AB figure are these:

- The knee. The collector turns at 0.50 V, so V1/VPA stops at 0.79, and Eq. 16.4 falls from 57 % at full swing to 45 %.
- The harmonic content. The exponential HBT gives a narrower, taller pulse than a clipped cosine (I1/IDC 6 % higher, H3 15 dB higher), and the ringing collector drives the current below zero. Against the collector voltage, Q1's current delivers 46.0 % of PDC, within one point of Eq. 16.4, so its richer fundamental is spent on a load that Q1 sees with a phase of 26 degrees (47 - j23 ohm).
- The cascode. Only 19.3 mA of Q1's 30.1 mA fundamental reaches Q2's collector, and 16.7 mA (in another phase) leaves through Q2's base into VB2. Q2's collector current against the collector voltage delivers 32.6 % of PDC. This is the largest share.
- The network. Of the power at the collector 90.7 % reaches the load, against the 93.42 % that `benches/pa_network.inc` states for the network alone. The rest is the core's output damping (RD and the RS-CS snubber, 2.8 % at f0 by `doc/pa_sp.md`).

The collector sees 81.7 + j8.1 ohm, close to the 85 ohm load that the network was sized for. The pa_tran comparison should repeat this table at rated drive with the real bias generator.
