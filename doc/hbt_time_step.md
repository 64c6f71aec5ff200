# Time step of the HBT transients

The large-signal figures of the PA core come from ngspice transients of the kit's npn13G2v, a VBIC card with quasi-saturation terms (`gamm`, `qco`). Once a device saturates, ngspice's transient departs from the model's own DC solution by an error that grows as the step shrinks, in proportion to 1/step. A finer step is therefore the less accurate one, and no step converges. We take every large-signal figure at two steps and hold it with a correction, by the rule below. This note gives the runs behind the rule and the figures of the extracted core under it.

## The rule

Every large-signal figure is run at T/200 and at T/400, where T = 1/f0. Then:

- f* = 2 f(T/200) - f(T/400), in a linear unit (mW, mA, V, % or a power ratio), is the estimate of the model's own value.
- The correction is |f(T/200) - f(T/400)|.
- The figure held against a limit is f* moved by the correction towards the limit, down for a min limit and up for a max limit.
- Both steps, f* and the correction are printed beside the held figure.

A figure in dB (Pout in dBm, H2 and H3 in dBc) is converted to mW or to a power ratio, and the results back to dB. `akelay/analysis/timestep.py` holds the rule (`hold`, `hold_db`, `meets`). It refuses a non-finite or non-numeric input, a limit sense other than `min` or `max`, and a power that extrapolates to zero or below, which has no value in dB. Note that whenever the finer step reads lower, the held figure for a min limit is f(T/200) itself.

In this study the figures are held as follows:

| Figure | Unit | Held as |
|---|---|---|
| Pout | dBm (rule applied in mW) | min |
| PAE | % | min |
| H2, H3 at the load | dBc (rule applied to the power ratio) | max |
| Mean VPA current | mA | max |
| Q2's mean base current | mA | max |
| Least vCE of Q1 and of Q2 | V | min |
| Peak vCE of Q1 | V | max |
| Peak vCB of Q2 | V | max |

The spectrum comes from `akelay/analysis/spectrum.py`. It reads the table that ngspice's `wrdata` writes on its own time points, and takes the mean, the RMS and the amplitude of each harmonic over a window of whole periods, each integral by the trapezoidal rule (so the harmonics are a DFT by the trapezoidal rule), with the window ends interpolated linearly. `tests/test_spectrum.py` checks it against a synthetic waveform with known DC, fundamental, 2nd and 3rd harmonics on uneven steps, and against ngspice's own `fourier` (DC and harmonics 1 to 3) and `meas rms` on the same run of `tests/cases/spectrum/rectifier.sp`. We do not use ngspice's `meas avg`, because in a scratch run of that deck at 2 ps steps it gave means 2e-4 to 1.3e-3 away from both the trapezoidal mean and `fourier` when `from` fell between two time points.

## One device at constant bias

One npn13G2v (Nx 4, le 5 um, hbt_wcs, 85 C) has its collector on an ideal 0.2 V and its base on an ideal constant VBE (`benches/npn_step_constant.sp`). The deck prints the operating point and then runs a 400 ps transient from it, with the step and the largest step equal. The settled current is the mean from 200 to 360 ps. The last 40 ps are left out because ngspice shortens the final step to land on 400 ps, and that point carries the error of its own, shorter step. Three cards were run:

- `kit`, the kit's card as it is, with self-heating on
- `rth0`, a copy with `rth` 0
- `diagnostic`, a copy with `gamm` and `qco` 0 (quasi-saturation off), self-heating on

`tools/hbt_time_step.py` writes each copy into the run folder at run time. The copies are never committed, and no sign-off bench uses them.

Run: `.venv/bin/python tools/hbt_time_step.py device` on 2026-12-23 at 14:17 UTC, ngspice-45. The operating point and the settled collector current, in mA:

| Card | VBE (V) | DC (mA) | 4 ps | 2 ps | 1 ps | 0.5 ps | 2 f(4 ps) - f(2 ps) |
|---|---|---|---|---|---|---|---|
| kit | 0.80 | 4.5546 | 4.5449 | 4.5353 | 4.5162 | 4.4784 | 4.5546 |
| kit | 0.85 | 8.4965 | 8.4537 | 8.4114 | 8.3288 | 8.1705 | 8.4959 |
| kit | 0.90 | 12.5488 | 12.4205 | 12.2969 | 12.0625 | stops | 12.5441 |
| rth0 | 0.80 | 4.5116 | 4.5021 | 4.4928 | 4.4741 | 4.4373 | 4.5115 |
| rth0 | 0.85 | 8.3948 | 8.3533 | 8.3125 | 8.2325 | 8.0790 | 8.3942 |
| rth0 | 0.90 | 12.4298 | 12.3049 | 12.1844 | 11.9558 | stops | 12.4253 |
| diagnostic | 0.80 | 2.0058 | 2.0058 | 2.0058 | 2.0058 | 2.0058 | 2.0058 |
| diagnostic | 0.85 | 2.0625 | 2.0625 | 2.0625 | 2.0625 | 2.0625 | 2.0625 |
| diagnostic | 0.90 | 2.0391 | 2.0391 | 2.0391 | 2.0391 | 2.0391 | 2.0391 |

The departure from the operating point, in per cent:

| Card | VBE (V) | 4 ps | 2 ps | 1 ps | 0.5 ps |
|---|---|---|---|---|---|
| kit | 0.80 | -0.212 | -0.424 | -0.844 | -1.672 |
| kit | 0.85 | -0.505 | -1.002 | -1.974 | -3.838 |
| kit | 0.90 | -1.022 | -2.007 | -3.875 | stops |
| rth0 | 0.80 | -0.209 | -0.417 | -0.830 | -1.646 |
| rth0 | 0.85 | -0.494 | -0.981 | -1.934 | -3.762 |
| rth0 | 0.90 | -1.005 | -1.974 | -3.814 | stops |
| diagnostic | all three | 0.000 | 0.000 | 0.000 | 0.000 |

What we read from these runs:

- Halving the step doubles the departure to within 2 % from 4 to 2 ps and within 4 % at the finer steps. The departure also grows steeply with VBE, that is with the depth of saturation.
- 2 f(4 ps) - f(2 ps), the rule's form with the coarser step first, returns the DC current within 0.008 % at 0.80 and 0.85 V and within 0.04 % at 0.90 V. The review wrote this estimate as 2 f(2 ps) - f(4 ps), but its figure of 8.3936 mA is 2 f(4 ps) - f(2 ps).
- Self-heating moves the currents by about 1 % and leaves the law as it is.
- With the diagnostic card the transient holds the operating point within 0.001 % at every step and VBE, with self-heating on.
- At 0.90 V and 0.5 ps the transient stops at its initial time point ("Timestep too small", in the npn13G2v instance) with the kit's card and with `rth` 0. The same VBE runs at 4, 2 and 1 ps, and with the diagnostic card at every step. The review reported a stop at the first step at 0.90 V without naming the step.
- The current moves by less than 0.1 uA between the two halves of the window in every run, so the 400 ps transient has settled.
- Every run with self-heating on prints "The temperature limiting function received NaN" during its operating point, and ngspice's gmin stepping then finds the point. We have not traced it. doc/pa_sp.md reports the same message.

## The diagnostic card in the core

The same diagnostic card was run in the core, with the bench of the next section at rated and full drive, typ and ws, from T/100 to T/800. It was also run in the schematic core (`build/pa_core.spice`, sha256 af0d836b8ed1) at typ and rated drive, as in the review.

Runs: `.venv/bin/python tools/hbt_time_step.py core --card diagnostic --corners typ ws --steps 100 200 400 800` and `.venv/bin/python tools/hbt_time_step.py core --netlist build/pa_core.spice --card diagnostic --corners typ --drives rated --steps 200 800`, on 2026-12-23 at 14:35 and 14:39 UTC, the first on the extracted netlist 711b9a078a18.

| Netlist | Corner | Drive | Step | Pout (dBm) | H2 (dBc) | H3 (dBc) | VPA (mA) | Q2 base (mA) | Least vCE Q2 (V) |
|---|---|---|---|---|---|---|---|---|---|
| extracted | typ | rated | T/100 | 7.911 | -70.9 | -68.2 | 13.850 | 0.113 | 0.423 |
| extracted | typ | rated | T/200 | 7.916 | -71.3 | -69.7 | 13.851 | 0.112 | 0.419 |
| extracted | typ | rated | T/400 | 7.918 | -71.4 | -69.8 | 13.851 | 0.112 | 0.418 |
| extracted | typ | rated | T/800 | 7.918 | -71.4 | -69.8 | 13.852 | 0.112 | 0.418 |
| extracted | typ | full | T/200 | 7.239 | -68.5 | -80.5 | 16.122 | 0.068 | 0.430 |
| extracted | typ | full | T/800 | 7.235 | -68.5 | -80.6 | 16.124 | 0.068 | 0.429 |
| extracted | ws | rated | T/100 | 7.441 | -74.2 | -64.9 | 11.673 | 0.313 | 0.408 |
| extracted | ws | rated | T/200 | 7.441 | -74.6 | -66.5 | 11.672 | 0.313 | 0.407 |
| extracted | ws | rated | T/800 | 7.442 | -74.7 | -66.7 | 11.673 | 0.313 | 0.406 |
| extracted | ws | full | T/200 | 7.300 | -71.1 | -69.4 | 13.168 | 0.282 | 0.405 |
| extracted | ws | full | T/800 | 7.302 | -71.1 | -69.5 | 13.171 | 0.282 | 0.404 |
| schematic | typ | rated | T/200 | 7.859 | -70.0 | -70.1 | 14.597 | 0.103 | 0.401 |
| schematic | typ | rated | T/800 | 7.859 | -70.1 | -70.2 | 14.596 | 0.103 | 0.400 |

With quasi-saturation off, the figures converge as the step shrinks, as a resolved waveform should. T/200 is within 0.004 dB of T/800 in Pout, within 0.2 dB in H2 and H3, within 0.02 % in the VPA current and within 0.3 % in Q2's base current at every case run. T/100 is 1.5 dB off in H3 at typ and ws rated drive, so T/100 does not resolve the harmonics. The schematic gives Pout 7.859 dBm at both steps, against the review's 7.86757 and 7.86786 dBm.

Note that the diagnostic card is a different device in saturation. With it, Q2 no longer saturates (least vCE 0.40 to 0.43 V, base-collector voltage 0.47 V at most), and Pout is 3.5 to 4 dB lower. These runs show that T/200 resolves the waveform of the core without saturation. They cannot show that T/200 resolves the sharper waveform that the kit's card gives with Q2 saturated. The rule takes that as given.

## The extracted core with the kit's card

`benches/pa_time_step.sp` is built from `benches/pa_full_drive.sp`. It drives `pa_core` (ports RFIN VT VB2 RFOUT VPA GND) from a 50 ohm source through the input inductor `pa_input`, with the output network `pa_network` of `benches/pa_network.inc` into 50 ohm. VT, VB2 and VPA are ideal sources at the rest bias of doc/pa_sp.md, so the bias draws nothing from VDD33 and PAE is taken on VPA alone, (Pout - Pavail) / (VPA x mean VPA current). The source's open-circuit amplitude is sqrt(8 x 50 ohm x Pavail), 0.6325 V at rated drive (0 dBm available) and 1.5887 V at full drive (+8 dBm). Self-heating stays on (the kit's default). Each run is 80 periods at 2.44 GHz, and every figure is taken over the last 10.

| Corner | HBT, CAP, RES sections | Temperature | VPA | VT | VB2 |
|---|---|---|---|---|---|
| typ | typ | 27 C | 2.0 V | 0.78356 V | 1.40025 V |
| ws | wcs | 85 C | 1.9 V | 0.73749 V | 1.35333 V |
| bs | bcs | -40 C | 2.1 V | 0.83909 V | 1.45607 V |

H2 and H3 are taken at the load. Q2's base current is the current of the VB2 source. The least vCE of each transistor is the least over its four devices and over the window's time points, read between the device's own collector and emitter nodes (inside the terminal resistors that `make extracted` adds). The peak vCE of Q1 and the peak vCB of Q2 are the greatest values over the same devices and time points, read between the same inner nodes.

Run: `.venv/bin/python tools/hbt_time_step.py core --steps 100 200 400 800 3200` on 2026-12-23 at 14:17 UTC, netlist `build/pa_core.series.spice` from `make extracted`, sha256 711b9a078a18.

| Corner | Drive | Step | Pout (dBm) | Pout (mW) | PAE (%) | H2 (dBc) | H3 (dBc) | VPA (mA) | Q2 base (mA) |
|---|---|---|---|---|---|---|---|---|---|
| typ | rated | T/100 | 11.410 | 13.836 | 27.18 | -64.4 | -62.7 | 23.612 | 1.375 |
| typ | rated | T/200 | 11.398 | 13.796 | 27.41 | -65.9 | -63.0 | 23.342 | 1.639 |
| typ | rated | T/400 | 11.376 | 13.727 | 27.80 | -66.3 | -63.0 | 22.888 | 2.094 |
| typ | rated | T/800 | 11.331 | 13.587 | 28.34 | -66.7 | -63.0 | 22.208 | 2.795 |
| typ | rated | T/3200 | 11.116 | 12.929 | 28.93 | -67.8 | -63.0 | 20.617 | 4.524 |
| typ | full | T/100 | 11.242 | 13.309 | 9.15 | -59.1 | -63.1 | 38.252 | 2.402 |
| typ | full | T/200 | 11.264 | 13.378 | 9.32 | -59.9 | -63.8 | 37.907 | 2.742 |
| typ | full | T/400 | 11.276 | 13.415 | 9.53 | -60.1 | -63.9 | 37.284 | 3.350 |
| typ | full | T/800 | 11.283 | 13.438 | 9.82 | -60.3 | -64.0 | 36.285 | 4.326 |
| typ | full | T/3200 | 11.230 | 13.274 | 10.45 | -61.0 | -64.1 | 33.327 | 7.088 |
| ws | rated | T/100 | 11.055 | 12.750 | 30.52 | -65.5 | -59.8 | 20.262 | 3.534 |
| ws | rated | T/200 | 11.026 | 12.665 | 30.80 | -67.4 | -60.5 | 19.933 | 3.863 |
| ws | rated | T/400 | 10.977 | 12.521 | 31.29 | -68.0 | -60.6 | 19.381 | 4.415 |
| ws | rated | T/800 | 10.888 | 12.268 | 31.95 | -68.9 | -60.7 | 18.559 | 5.235 |
| ws | rated | T/3200 | 10.562 | 11.382 | 32.66 | -71.4 | -61.4 | 16.733 | 6.971 |
| ws | full | T/100 | 11.325 | 13.569 | 11.57 | -58.9 | -61.0 | 33.013 | 6.888 |
| ws | full | T/200 | 11.343 | 13.623 | 11.95 | -60.1 | -61.0 | 32.210 | 7.372 |
| ws | full | T/400 | 11.338 | 13.609 | 12.48 | -60.6 | -60.8 | 30.795 | 8.208 |
| ws | full | T/800 | 11.311 | 13.524 | 13.30 | -61.4 | -60.1 | 28.541 | 9.481 |
| ws | full | T/3200 | 11.066 | 12.783 | 14.96 | -63.8 | -58.2 | 22.777 | 11.996 |
| bs | rated | T/100 | 10.930 | 12.389 | 23.10 | -65.5 | -71.2 | 23.483 | 0.191 |
| bs | rated | T/200 | 10.923 | 12.367 | 23.10 | -66.7 | -69.6 | 23.430 | 0.240 |
| bs | rated | T/400 | 10.908 | 12.326 | 23.10 | -66.8 | -69.5 | 23.349 | 0.322 |
| bs | rated | T/800 | 10.884 | 12.257 | 23.08 | -66.8 | -69.4 | 23.227 | 0.450 |
| bs | rated | T/3200 | 10.792 | 12.001 | 22.90 | -66.9 | -69.2 | 22.875 | 0.818 |
| bs | full | T/100 | 10.520 | 11.271 | 6.98 | -62.6 | -72.0 | 33.855 | 0.264 |
| bs | full | T/200 | 10.530 | 11.299 | 7.02 | -63.4 | -71.7 | 33.831 | 0.288 |
| bs | full | T/400 | 10.525 | 11.285 | 7.01 | -63.3 | -71.4 | 33.777 | 0.334 |
| bs | full | T/800 | 10.508 | 11.242 | 6.97 | -63.3 | -71.5 | 33.694 | 0.412 |
| bs | full | T/3200 | 10.436 | 11.056 | 6.76 | -63.1 | -71.4 | 33.418 | 0.680 |

T/100 and T/3200 are in the table to show the trend on both sides. T/100 does not resolve the harmonics (previous section), and neither step is part of the rule. The PAE here is at rated and full drive on VPA alone, not the row's PAE at +9.5 dBm of output with VDD33 included.

## How deep Q1 and Q2 saturate

The least vCE and the greatest base-collector voltage over a period, at T/200 and, in brackets, the spread from T/100 to T/3200:

| Corner | Drive | Least vCE, Q1 (V) | Greatest vBC, Q1 (V) | Least vCE, Q2 (V) | Greatest vBC, Q2 (V) |
|---|---|---|---|---|---|
| typ | rated | 0.422 (0.422 to 0.429) | 0.482 | 0.062 (0.061 to 0.099) | 0.890 (0.846 to 0.891) |
| typ | full | 0.386 (0.386 to 0.387) | 0.552 | 0.079 (0.078 to 0.104) | 0.898 (0.871 to 0.899) |
| ws | rated | 0.376 (0.376 to 0.389) | 0.500 | 0.060 (0.059 to 0.094) | 0.887 (0.840 to 0.888) |
| ws | full | 0.326 (0.326 to 0.337) | 0.597 | 0.073 (0.073 to 0.075) | 0.912 (0.899 to 0.912) |
| bs | rated | 0.489 (0.489 to 0.490) | 0.447 | 0.096 (0.096 to 0.126) | 0.854 (0.823 to 0.854) |
| bs | full | 0.477 (0.477 to 0.477) | 0.487 | 0.146 (0.140 to 0.172) | 0.811 (0.786 to 0.817) |

- Q2 saturates hard in every period at every corner, at rated drive as well as at full drive. Its collector comes within 60 to 150 mV of its emitter, and its base-collector junction is forward biased by 0.81 to 0.91 V. In the schematic at ws and rated drive its vCE even goes below zero (-0.046 V at T/200).
- Q1 stays at the edge. Its least vCE is 0.33 to 0.49 V, and its base-collector junction reaches 0.45 to 0.60 V of forward bias, the most at ws and full drive.
- The figure that moves most with the step is Q2's base current (1.64 mA at T/200 and 4.52 mA at T/3200 at typ and rated drive). The error therefore lives in Q2 and its forward-biased base-collector junction, the region that `gamm` and `qco` model.
- The harmonics are at least 18 dB inside the -40 dBc limit at every step.

## Peak voltages against breakdown

The PA specification holds the peak vCE of Q1 to 1.5 V and the peak vCB of Q2 to 5.0 V, both at full drive (+8 dBm available). Held by the rule, the run of 22:37 UTC (last table of the next section) gives 1.040, 1.090 and 1.030 V for Q1 and 3.347, 3.738 and 3.273 V for Q2 at typ, ws and bs. Both transistors therefore stay under their rows at every corner, with the least margin at ws (0.41 V for Q1, 1.26 V for Q2). At rated drive the held peaks are lower, 0.963 V and 3.319 V at most.

Note that these are bench figures, with ideal bias and 80 periods from the quiescent point at 2.44 GHz. The rows are held on the settled figures of pa_tran, which this study does not give (doc/pa_tran.md).

## The rule on the extracted core

For each corner and drive, the rule applied to f(T/200) and f(T/400) from the run above (14:17 UTC, netlist 711b9a078a18). "Limit" is the large-step limit that the next pair of steps gives under the same 1/step law, 2 f(T/400) - f(T/800). "Safe side" says whether the held figure lies on the safe side of that limit. "Ratio" is (f(T/400) - f(T/800)) / (f(T/200) - f(T/400)) in linear units (mW, power ratio), which is 2 for a pure 1/step error.

### typ, rated drive

| Figure | f(T/200) | f(T/400) | f* | Correction | Held | f(T/800) | f(T/3200) | Limit | Safe side | Ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| Pout (dBm) | 11.3976 | 11.3759 | 11.4192 | 0.0216 | 11.3976 | 11.3313 | 11.1157 | 11.4199 | yes | 2.03 |
| PAE (%) | 27.410 | 27.804 | 27.017 | 0.394 | 26.623 | 28.340 | 28.931 | 27.268 | yes | 1.36 |
| H2 (dBc) | -65.904 | -66.274 | -65.564 | 0.316 | -65.248 | -66.714 | -67.761 | -65.874 | yes | 1.09 |
| H3 (dBc) | -62.964 | -63.012 | -62.916 | 0.047 | -62.868 | -62.991 | -63.011 | -63.033 | yes | -0.44 |
| VPA (mA) | 23.342 | 22.888 | 23.796 | 0.454 | 24.250 | 22.208 | 20.617 | 23.568 | yes | 1.50 |
| Q2 base (mA) | 1.639 | 2.094 | 1.184 | 0.455 | 1.639 | 2.795 | 4.524 | 1.393 | yes | 1.54 |

### typ, full drive

| Figure | f(T/200) | f(T/400) | f* | Correction | Held | f(T/800) | f(T/3200) | Limit | Safe side | Ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| Pout (dBm) | 11.2638 | 11.2761 | 11.2515 | 0.0123 | 11.2392 | 11.2834 | 11.2301 | 11.2687 | yes | 0.60 |
| PAE (%) | 9.323 | 9.529 | 9.117 | 0.206 | 8.910 | 9.823 | 10.449 | 9.236 | yes | 1.42 |
| H2 (dBc) | -59.918 | -60.127 | -59.718 | 0.191 | -59.527 | -60.325 | -60.988 | -59.938 | yes | 0.90 |
| H3 (dBc) | -63.794 | -63.929 | -63.662 | 0.128 | -63.535 | -64.029 | -64.059 | -63.831 | yes | 0.72 |
| VPA (mA) | 37.907 | 37.284 | 38.529 | 0.623 | 39.152 | 36.285 | 33.327 | 38.283 | yes | 1.60 |
| Q2 base (mA) | 2.742 | 3.350 | 2.134 | 0.608 | 2.742 | 4.326 | 7.088 | 2.373 | yes | 1.61 |

### ws, rated drive

| Figure | f(T/200) | f(T/400) | f* | Correction | Held | f(T/800) | f(T/3200) | Limit | Safe side | Ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| Pout (dBm) | 11.0260 | 10.9765 | 11.0748 | 0.0489 | 11.0260 | 10.8877 | 10.5622 | 11.0636 | yes | 1.77 |
| PAE (%) | 30.799 | 31.289 | 30.310 | 0.489 | 29.821 | 31.954 | 32.655 | 30.623 | yes | 1.36 |
| H2 (dBc) | -67.441 | -67.972 | -66.968 | 0.427 | -66.541 | -68.858 | -71.353 | -67.236 | yes | 1.42 |
| H3 (dBc) | -60.545 | -60.636 | -60.455 | 0.088 | -60.367 | -60.710 | -61.378 | -60.563 | yes | 0.79 |
| VPA (mA) | 19.933 | 19.381 | 20.486 | 0.553 | 21.039 | 18.559 | 16.733 | 20.201 | yes | 1.49 |
| Q2 base (mA) | 3.863 | 4.415 | 3.310 | 0.553 | 3.863 | 5.235 | 6.971 | 3.595 | yes | 1.48 |

### ws, full drive

| Figure | f(T/200) | f(T/400) | f* | Correction | Held | f(T/800) | f(T/3200) | Limit | Safe side | Ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| Pout (dBm) | 11.3427 | 11.3383 | 11.3470 | 0.0044 | 11.3427 | 11.3111 | 11.0664 | 11.3654 | yes | 6.22 |
| PAE (%) | 11.950 | 12.476 | 11.425 | 0.526 | 10.899 | 13.304 | 14.958 | 11.648 | yes | 1.58 |
| H2 (dBc) | -60.075 | -60.598 | -59.608 | 0.422 | -59.187 | -61.367 | -63.813 | -59.946 | yes | 1.27 |
| H3 (dBc) | -60.997 | -60.761 | -61.246 | 0.249 | -60.997 | -60.120 | -58.192 | -61.512 | yes | 3.00 |
| VPA (mA) | 32.210 | 30.795 | 33.624 | 1.415 | 35.039 | 28.541 | 22.777 | 33.048 | yes | 1.59 |
| Q2 base (mA) | 7.372 | 8.208 | 6.536 | 0.836 | 7.372 | 9.481 | 11.996 | 6.935 | yes | 1.52 |

### bs, rated drive

| Figure | f(T/200) | f(T/400) | f* | Correction | Held | f(T/800) | f(T/3200) | Limit | Safe side | Ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| Pout (dBm) | 10.9227 | 10.9083 | 10.9371 | 0.0144 | 10.9227 | 10.8837 | 10.7922 | 10.9328 | yes | 1.70 |
| PAE (%) | 23.103 | 23.100 | 23.106 | 0.003 | 23.103 | 23.078 | 22.901 | 23.121 | yes | 7.22 |
| H2 (dBc) | -66.654 | -66.799 | -66.514 | 0.136 | -66.378 | -66.843 | -66.920 | -66.755 | yes | 0.30 |
| H3 (dBc) | -69.552 | -69.517 | -69.587 | 0.035 | -69.552 | -69.445 | -69.160 | -69.590 | yes | 2.07 |
| VPA (mA) | 23.430 | 23.349 | 23.512 | 0.082 | 23.593 | 23.227 | 22.875 | 23.471 | yes | 1.50 |
| Q2 base (mA) | 0.240 | 0.322 | 0.158 | 0.082 | 0.240 | 0.450 | 0.818 | 0.194 | yes | 1.56 |

### bs, full drive

| Figure | f(T/200) | f(T/400) | f* | Correction | Held | f(T/800) | f(T/3200) | Limit | Safe side | Ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| Pout (dBm) | 10.5302 | 10.5251 | 10.5353 | 0.0051 | 10.5302 | 10.5084 | 10.4360 | 10.5418 | yes | 3.29 |
| PAE (%) | 7.022 | 7.015 | 7.029 | 0.007 | 7.022 | 6.971 | 6.763 | 7.059 | yes | 5.96 |
| H2 (dBc) | -63.359 | -63.273 | -63.448 | 0.089 | -63.359 | -63.253 | -63.147 | -63.292 | no | 0.23 |
| H3 (dBc) | -71.658 | -71.413 | -71.918 | 0.260 | -71.658 | -71.452 | -71.437 | -71.375 | no | -0.16 |
| VPA (mA) | 33.831 | 33.777 | 33.886 | 0.054 | 33.940 | 33.694 | 33.418 | 33.861 | yes | 1.54 |
| Q2 base (mA) | 0.288 | 0.334 | 0.242 | 0.046 | 0.288 | 0.412 | 0.680 | 0.256 | yes | 1.71 |

### Peak vCE of Q1 and vCB of Q2

The peaks were added to the study after the run above, so they come from a separate run on a netlist that `make` had rebuilt in the meantime. Run: `.venv/bin/python tools/hbt_time_step.py --jobs 3 core --netlist build/hbt_step_netlist/pa_core.series.spice --steps 200 400 800` on 2026-12-23 at 22:37 UTC, ngspice-45, on a copy of `build/pa_core.series.spice` with sha256 974b74caca82. Every run completed, and T/3200 was not run.

| Corner | Drive | Figure | f(T/200) | f(T/400) | f* | Correction | Held | f(T/800) | Limit | Safe side | Ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | rated | vCE Q1 (V) | 0.9495 | 0.9447 | 0.9542 | 0.0047 | 0.9590 | 0.9361 | 0.9534 | yes | 1.81 |
| typ | rated | vCB Q2 (V) | 3.2208 | 3.1960 | 3.2456 | 0.0248 | 3.2704 | 3.1547 | 3.2372 | yes | 1.66 |
| typ | full | vCE Q1 (V) | 1.0296 | 1.0242 | 1.0350 | 0.0054 | 1.0404 | 1.0168 | 1.0316 | yes | 1.37 |
| typ | full | vCB Q2 (V) | 3.3387 | 3.3345 | 3.3430 | 0.0042 | 3.3472 | 3.3310 | 3.3380 | yes | 0.83 |
| ws | rated | vCE Q1 (V) | 0.9465 | 0.9380 | 0.9549 | 0.0085 | 0.9634 | 0.9227 | 0.9532 | yes | 1.79 |
| ws | rated | vCB Q2 (V) | 3.2056 | 3.1488 | 3.2624 | 0.0568 | 3.3192 | 3.0525 | 3.2451 | yes | 1.70 |
| ws | full | vCE Q1 (V) | 1.0899 | 1.1076 | 1.0722 | 0.0177 | 1.0899 | 1.1108 | 1.1044 | no | 0.18 |
| ws | full | vCB Q2 (V) | 3.6705 | 3.6368 | 3.7042 | 0.0337 | 3.7379 | 3.5755 | 3.6982 | yes | 1.82 |
| bs | rated | vCE Q1 (V) | 0.9132 | 0.9123 | 0.9140 | 0.0008 | 0.9148 | 0.9110 | 0.9137 | yes | 1.60 |
| bs | rated | vCB Q2 (V) | 3.0273 | 3.0223 | 3.0324 | 0.0050 | 3.0374 | 3.0152 | 3.0294 | yes | 1.42 |
| bs | full | vCE Q1 (V) | 1.0293 | 1.0289 | 1.0296 | 0.0004 | 1.0300 | 1.0283 | 1.0295 | yes | 1.59 |
| bs | full | vCB Q2 (V) | 3.2678 | 3.2653 | 3.2702 | 0.0024 | 3.2726 | 3.2614 | 3.2693 | yes | 1.64 |

The peaks fall on the same device in nearly every run, Q1.0 for Q1 and Q2.3 for Q2. Every peak except one falls with a finer step, and its held figure lies on the safe side of the T/400, T/800 limit. The exception is Q1 at ws and full drive. Its peak rises from T/200 to T/400 and then hardly moves (ratio 0.18), so the held figure, which the rule leaves at f(T/200), lies 0.015 V below that limit and 0.021 V below f(T/800). Even f(T/800), 1.111 V, is 0.39 V under the 1.5 V row.

The netlist of this run is not the one of the six tables above, and the old file was not kept, so the two netlists could not be compared. The other figures of the two runs differ a little at equal steps:

- Pout by at most 0.0003 dB, PAE by 0.002 points, the VPA current by 0.002 mA and Q2's base current by 0.001 mA.
- H2 and H3 by at most 0.03 dB, except at T/200 at full drive. There H2 reads -59.989 dBc against -59.918 dBc at typ, and H2 and H3 read -63.126 and -71.082 dBc against -63.359 and -71.658 dBc at bs.
- So at bs and full drive the held H2 and H3 (-62.847 and -70.489 dBc) lie on the safe side of the T/400, T/800 limit in the new run, where the run of 14:17 UTC has them on the wrong side.
- The least vCE and the greatest vBC at T/200 agree with the table of the saturation section to the digits given. Q1's least vCE at typ and full drive, not given in the tables above, is held 0.06 mV on the wrong side of its T/400, T/800 limit in the new run.

The six tables above are left as they were, from the run of 14:17 UTC, and so are the saturation and run-time tables.

## Does the correction bound the drift?

Towards finer steps it does not, and it is not meant to. From T/200 to T/800 the step count grows by three times the gap from T/200 to T/400, so a 1/step error moves a figure by about three corrections. At rated drive Pout at T/800 lies 0.067 dB (typ), 0.138 dB (ws) and 0.039 dB (bs) below the held figure, 2.7 to 3.1 times the correction. At T/3200 the extracted core reads 0.28, 0.46 and 0.13 dB below the held Pout at rated drive, and 0.01, 0.28 and 0.09 dB below it at full drive. The review's schematic figures at T/3200 were 11.099 dBm (typ) and 10.714 dBm (ws), against a held Pout of 11.329 and 11.098 dBm for the schematic in our runs below.

Towards the model's own value, which under the 1/step law is the large-step limit, it does. In the run of 14:17 UTC, against the limit that T/400 and T/800 give, the held figure lies on the safe side for every figure at every corner and drive, with two exceptions. Both are harmonics at bs and full drive (H2 by 0.07 dB and H3 by 0.28 dB), where they sit at -63 and -72 dBc and move up and down with the step instead of drifting. The same holds on the schematic at typ and ws for Pout, PAE, H2, H3, the VPA current and Q2's base current.

The law itself holds well for Pout at rated drive (ratio 1.7 to 2.0) and less well for the currents and PAE (ratio 1.4 to 1.7). For those, the limit from T/400 and T/800 lies 0.3 to 0.65 of a correction away from f*, inside the margin that the held figure keeps. Where a figure barely moves with the step (Pout and PAE at full drive, PAE at bs), the ratio has no meaning, and the correction is then small in absolute terms.

So the rule holds on this core under one premise: the value at the large-step end, and not at T/3200, is the model's own. The single device shows that at constant bias, and the diagnostic card shows that T/200 resolves the waveform of the unsaturated core. If the premise failed for the driven core, the held Pout would be up to 0.46 dB optimistic. Even then every corner meets 9.5 dBm at rated drive at T/3200 (10.56 dBm at ws).

We found no better rule. T/100 with T/200 would halve the cost, but T/100 does not resolve the harmonics. With the diagnostic card it is 1.5 dB off in H3, and with the kit's card H2 moves by 0.8 to 1.9 dB from T/100 to T/200, against 0.6 dB at most from T/200 to T/400. In 5 of the 6 cases the held Pout is simply f(T/200), so the T/400 run serves the max-limit figures. The rule in the code is unchanged.

One consequence lies outside pa_tran. Q2's base current at ws and full drive is 6.5 mA by f* and 7.4 mA held, while T/3200 gives 12.0 mA and doc/pa_currents.md gives 9.3 to 15.0 mA on the schematic at T/400 to T/12800. The VB2 buffer of design review P4 is sized for the full-drive base current. Until the premise is shown for the driven core, the buffer should keep the larger figures.

## Schematic core with the kit's card

As a check against the review, the schematic core (`build/pa_core.spice`, sha256 af0d836b8ed1) was run on the same bench at typ and ws, rated drive. Run: `.venv/bin/python tools/hbt_time_step.py core --netlist build/pa_core.spice --corners typ ws --drives rated --steps 200 400 800` on 2026-12-23 at 14:39 UTC.

| Corner | Step | Pout (dBm) | PAE (%) | VPA (mA) | Q2 base (mA) | Least vCE Q2 (V) | Review Pout (dBm) | Review VPA (mA) |
|---|---|---|---|---|---|---|---|---|
| typ | T/200 | 11.329 | 24.58 | 25.592 | 1.885 | 0.058 | 11.345 | 25.59 |
| typ | T/400 | 11.312 | 24.96 | 25.099 | 2.381 | 0.061 | 11.329 | 25.10 |
| typ | T/800 | 11.274 | 25.48 | 24.350 | 3.142 | 0.066 | 11.290 | 24.35 |
| ws | T/200 | 11.098 | 28.77 | 21.723 | 4.531 | -0.046 | 11.129 | 21.72 |
| ws | T/400 | 11.066 | 29.40 | 21.088 | 5.134 | -0.038 | 11.096 | 21.09 |
| ws | T/800 | 10.999 | 30.28 | 20.141 | 6.038 | -0.000 | 11.027 | 20.14 |

The VPA currents agree with the review's to the last digit given, so the circuit and the runs are the same. Pout reads 0.016 dB (typ) and 0.03 dB (ws) below the review's figures at every step. The review does not record how it took Pout, so we have not traced the difference. Ours is the fundamental of v(out) over the last 10 periods from `akelay/analysis/spectrum.py`, and on one of these runs the last 1, 5 and 10 periods gave Pout within 0.0003 dB of each other.

## Time of each run

Every run is one ngspice-45 process on one thread (OMP_NUM_THREADS=1, `num_threads=1`), three at once on an 8-core machine that other jobs shared (load average 0.55 to 2.04 before the runs). The transient's CPU time (`rusage trantime`) was within 0.6 s of the wall time of the whole process in every run, so the runs were not held up by the load. Wall seconds of the extracted core (`build/pa_core.series.spice`, 711b9a078a18), 80 periods, from the run of 14:17 UTC:

| Corner | Drive | T/100 | T/200 | T/400 | T/800 | T/3200 |
|---|---|---|---|---|---|---|
| typ | rated | 11.2 | 21.1 | 41.9 | 86.8 | 336.1 |
| typ | full | 12.0 | 21.5 | 42.2 | 85.8 | 378.2 |
| ws | rated | 10.6 | 19.6 | 39.0 | 80.2 | 325.0 |
| ws | full | 11.3 | 20.2 | 41.1 | 87.0 | 366.2 |
| bs | rated | 12.8 | 21.7 | 41.8 | 76.9 | 271.1 |
| bs | full | 13.0 | 21.3 | 39.1 | 74.7 | 273.9 |

Per period this is 0.245 to 0.272 s at T/200 and 0.488 to 0.527 s at T/400, so the rule's pair costs 0.73 to 0.80 s per period of transient on the extracted core. The cost grows in proportion to the step count up to T/800 and a little less beyond. The schematic core takes 0.058 s per period at T/200 and 0.110 to 0.115 s at T/400, about 4.5 times less. The diagnostic card takes about the same time as the kit's card at T/200 and 18 to 27 % less at T/800. These are the figures that the pa_tran budget of design review R12 and P2 should use in place of the T/50 figures of doc/r12_transient.md.

## Running the study

The study needs the venv (`make setup`), ngspice, PDK_ROOT and, for the core, `build/pa_core.series.spice` from `make extracted`:

```
.venv/bin/python tools/hbt_time_step.py device
.venv/bin/python tools/hbt_time_step.py core --steps 100 200 400 800 3200
.venv/bin/python tools/hbt_time_step.py core --card diagnostic --corners typ ws --steps 100 200 400 800
.venv/bin/python tools/hbt_time_step.py core --netlist build/pa_core.spice --card diagnostic --corners typ --drives rated --steps 200 800
.venv/bin/python tools/hbt_time_step.py core --netlist build/pa_core.spice --corners typ ws --drives rated --steps 200 400 800
```

Each ngspice run gets its own folder under `build/hbt_time_step/`, with the deck as run, the kit's `.spiceinit`, the netlist and network (core) or the card copies, the `wrdata` table and the log. At most three runs go at once (`--jobs` 1 to 3). A run fails on a nonzero exit, an ngspice error line, "Timestep too small", an aborted analysis, a missing or garbled table, a missing figure or a run that ends early. The tables still print, with "fails" in the cells of a failed run, and the command then exits 1 with one line per failed run on stderr. The device command therefore exits 1, because of the two 0.90 V runs at 0.5 ps. A bad argument, a missing PDK_ROOT or an unreadable netlist ends the command with one line on stderr and exit 2. The second command takes about 30 minutes with three runs at once.

## Not covered

- Only 2.44 GHz was run. The rows at 2.402 and 2.48 GHz were not.
- The peak voltages were run at T/200, T/400 and T/800 only, on netlist 974b74caca82. The schematic core and the diagnostic card were not rerun for them.
- Each run is 80 periods from the quiescent point with ideal bias, not the settled drive steps of design review R6, so the figures are bench figures and not pa_tran's.
- We have not found the cause in ngspice's VBIC code or in the card. The 1/step form suggests a charge that changes by a fixed amount at every step even with constant inputs, but that is not shown.
- The diagnostic card does not saturate Q2, so no run shows directly that T/200 resolves the kit's waveform with Q2 saturated.
- `benches/npn_step_saturation.sp` was not rerun, and its figures in doc/pa_currents.md are unchanged.
- The NaN message of the temperature limiter, printed by every ws core run and every self-heating device run, was not traced.
