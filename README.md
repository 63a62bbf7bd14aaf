# lazuli-gate

lazuli-gate is a continuous-time delta-sigma modulator for the baseband receive path of an IHP
SG13G2 radio. It converts 1 MHz of signal bandwidth at 100 MS/s from a 400 mVpp differential
full scale. An active-RC integrator drives a clock-synchronous pulse-width modulator, whose pulse
gates a seven-stage current-starved ring oscillator. The ring's phase is sampled every clock, so
the ring adds a first-order difference to the loop and the quantization noise is shaped by
(1 - z^-1)^2. Each of the seven sampled phase bits drives one unit of a return-to-zero DAC, and
the ring's rotation gives the DAC element rotation for free.

```
 vinp ─R_in─┬──────────┐   ┌─R_z─C_int─┐                carrier (triangle, minimum at T/2)
 vinn ─R_in─┼┐         ├───┤    OTA    ├──R_s──┬─ cp/cn ─┐      │
            ││ RZ DAC ─┘   └───────────┘       │         ├─ PWM comparator ─ gate ─┐
            ││ (7 units, T/4 to 3T/4)     NRZ ─┘         │                          │
            │└───────────────────────────────────────────┘      7-stage gated ring ─ ph[6:0]
            │                                                                       │
            └── dac[6:0], clk, clkq, swap, trim[5:0], run ◄── logic (divide, sample,
                                                               XOR, calibrate) ◄────┘
 clk2x (200 MHz) ─► logic          vref ─ bias V-to-I (R_b = 4 R_in + 40 ohm) ─ mirrors
```

The mean output code is 3.5 + 10 x V_id (volts), so -50 %, 0 and +50 % of full scale give 2.5,
3.5 and 4.5. The gain is set by the ratio of R_b to R_in, because the DAC unit current is
VREF / R_b and R_b is four R_in units in series.

The RZ window is clkq, high from T/4 to 3T/4 and centred on the carrier minimum. Inside the
DAC, clkq passes two inverters, as clk does in the carrier, so the window follows the carrier
over the corners, and each unit's steering switches break before they make, so that a bit edge
leaves no charge on the virtual grounds. The window's width is set for the DAC as the
integrator loads it: the virtual grounds lag the currents by their slope over the OTA's unity
gain, and each window edge shares the half-cells' tails between them, which alone adds 1.4 %
to the charge per code. An rsil
resistor R_z in series with each C_int cancels the integrator's lag, and the OTA's tail copies a
beta multiplier on rsil, so the loop's unity gain and the R_z C_int zero both follow R C of the
kit. After reset the logic runs the ring free, counts its transitions over 8 clocks at trim 0
on both clk edges, picks a start code from a table, and then steps the trim up or down at most
twice until a count of 50 or 51 in 8 clocks (44.6 to 45.5 MHz) is reached. The ring then runs
between 42.9 and 46.9 MHz, and ready rises within 48 clocks. You must reset the converter after a change of 10 C or 2 % of supply.

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit 1e1615b, which starts
`signoff run signoff/lazuli_gate.toml` (every bench at the four locked corners and four mismatch
samples, eight modulator runs at a time on eight cores) and `signoff run signoff/ring.toml` at
once. The ring is simulated extracted from its layout in every bench; every other analog block
is the schematic with estimated wire loads, and the logic runs as RTL in co-simulation. Noise is
an estimate from .noise, because ngspice's transient is noiseless, and the model's SNDR uses that
estimate and an estimated ring jitter. The modulator's run time is its own `run_minutes` beside
the other runs.

| Bench | Figure | Source | tt | slow_hot | slow_cold | fast_cold | Limit |
|---|---|---|---|---|---|---|---|
| `modulator` | error_pct (% of full scale) | schematic, ring extracted | 0 | 0.78 | 0.39 | 0.39 | 0.75 at tt, 1.5 |
| `modulator` | mean codes at -50, 0, +50 % | schematic, ring extracted | 2.5, 3.5, 4.5 | 2.5, 3.4688, 4.4688 | 2.5156, 3.4844, 4.5 | 2.5, 3.5156, 4.5 | 2.5, 3.5, 4.5 |
| `modulator` | state-corrected means | schematic, ring extracted | 2.4942, 3.4904, 4.4934 | 2.4975, 3.4891, 4.4851 | 2.5049, 3.4976, 4.4928 | 2.4995, 3.5025, 4.5006 |  |
| `modulator` | agree_pct (model against transistors) | model and schematic | 0.24 | 0.27 | 0.06 | 0.06 | 0.5 |
| `modulator` | error_pct in mismatch samples 1 to 4 | schematic, ring extracted | 0.39, 0.39, 0, 0 |  |  |  | 1.5 |
| `modulator` | cal_mhz in mismatch samples 1 to 4 | schematic, ring extracted | 43.59, 44.34, 44.89, 45.10 |  |  |  | no row (band 42.9 to 46.9) |
| `modulator` | power_mw | schematic, ring extracted | 1.61 | 1.07 | 1.36 | 2.57 | 3 at tt |
| `modulator` | cal_mhz (calibrated ring) and trim | schematic, ring extracted | 45.44, 31 | 44.94, 61 | 44.25, 46 | 45.35, 15 | 42.9 to 46.9 |
| `modulator` | window_offset_ns (window centre to carrier minimum) | schematic | 0.086 | 0.120 | 0.059 | 0.048 | 0.1 at tt |
| `modulator` | run_minutes | | 36.9 | 32.4 | 36.5 | 40.1 | 60 |
| `model` | sndr_db, -3 dBFS tone | model | 68.94 | 67.49 | 71.93 | 67.82 | 66 |
| `noise` | vn_uv (uV rms) | schematic | 25.7 | 31.7 | 22.9 | 19.7 | 35 |
| `ota` | pm_deg | schematic | 73.8 | 78.9 | 80.9 | 68.1 | 55 |
| `ota` | gain_db | schematic | 69.9 | 66.2 | 72.6 | 70.7 | 50 |
| `ota` | cm_pm_deg | schematic | 67.9 | 72.9 | 66.5 | 63.0 | 45 |
| `ota` | lag_ns at the comparator inputs | schematic | 0.0008 | 0.014 | 0.021 | 0.003 | 0.1 |
| `ota` | startup_ns | schematic | 627 | 763 | 588 | 487 | 1000 |
| `ring` | inl_pct | extracted | 0.21 | 0.44 | 0.25 | 0.27 | 0.5 |
| `ring` | freq_mhz at trim 20 | extracted | 37.3 | 28.0 | 31.6 | 51.3 | |
| `ring_start` | freq_mhz at trim 0 (`signoff/ring.toml`) | extracted | 19.6 | 15.5 | 18.1 | 26.2 | 50 |
| `bias` | startup_ns | schematic, bias alone | 327 | 558 | 319 | 287 | 1000 |
| `bias` | pm_deg | schematic | 60.4 | 63.9 | 60.4 | 55.8 | 45 |
| `carrier` | pm_deg | schematic | 59.7 | 65.6 | 61.9 | 63.3 | 45 |
| `carrier` | lost_pulses over 10 to 90 % duty | schematic | 0 | 0 | 0 | 0 | 0 |
| `carrier` | pp_v | schematic | 0.49 | 0.31 | 0.44 | 0.81 | |
| `carrier` | comparator delay_spread_ns | schematic | 0.16 | 0.21 | 0.09 | 0.20 | |
| `dac` | dc_error_pct (loaded by the integrator, and bit edges) | schematic | 0.011 | 0.146 | 0.161 | 0.041 | 0.05 at tt, 0.5 |

The crossed-supply rows are met: the carrier's mean sits 101.9 mV above vcm on fast silicon at
-40 C and 1.08 V (100 to 120 mV, schematic), and the drawn ring at trim 0 there runs 28.2 MHz (at
most 50), and at trim 63 on slow silicon at 85 C and 1.32 V it runs 51.8 MHz (at least 42.9),
extracted. The logic bench (`doc/logic.rst`) gives 0 failures, with the four rings at
47 MHz on trim 0 printed as listed misses, and the reset test of the gate netlist 0
unknown outputs. The logic's flow (`doc/logic_flow.rst`) gives a setup slack of 0.618 ns, a
hold slack of 0.113 ns and a clk-to-clkq skew of 0.074 ns (at most 0.1) over its slow and fast
corners, with no router violation and no DRC marker, now that the block is filled to the kit's
density rules. The ring's layout (`doc/ring_layout.rst`) passes DRC, LVS and extraction in
`signoff/ring.toml`, and its planted layout fault is caught by LVS. The planted faults of the
comparator, the carrier servo and the logic are caught, and the fault check passed 3 of 3. At
tt, with the other runs beside them, the benches took about 94 s (`ota`), 87 s (`noise`),
11.6 min (`ring`), 4 s (`bias`), 3.5 min (`carrier`), 8.7 min (`model`) and 8.5 min (`dac`),
and the flow 13.8 min. The models configuration ended in SIGNOFF PASS, with its spec check at
29 of 29 items, and so did the ring's configuration. CI took 81 minutes and exited with 0. The
modulator runs took 32.4 to 40.1 minutes each, eight at a time on eight cores, against 25.8 to
32.4 minutes in an earlier CI run with the same analog circuit. The cause of that growth has
not been looked into. The CI run of 3316426, before the calibration counted from registered
samples only and rounded a step down toward zero, also ended in SIGNOFF PASS for both
configurations, with the ring calibrated to 43.84 MHz at slow_hot.

The typical DC row is met (0 %, all three levels exact). Its
systematic error is removed: the DAC, loaded by the integrator, delivered 1.4 % more charge per
code than the DAC alone, and its window is now set for the loaded case, so the state-corrected
means span 1.999 codes at tt. What remains is the 64-cycle window term, up to two counts at
the corners (0.78 %). The drawn ring is simulated extracted in every bench, and its INL row is
met at every corner. Its calibration ends between 44.25 and 45.44 MHz at the corners and
between 43.59 and 45.10 MHz in the four mismatch samples at tt. The model meets 66 dB at every
corner (the stretch of 70 dB only at slow_cold), and its state-corrected DC transfer agrees
with the transistors within 0.27 % of full scale.
`make model-levels`, `make model-window` and `make model-duty` record the model's sweeps at tt
in `doc/model_sweeps.rst`, and `doc/datasheet.rst` gives every figure as a datasheet.
`signoff/pending` lists every open item with its figure.

## Set-up

The project needs the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, ngspice 45 with its XSPICE
code models and Icarus Verilog's `ivlng` library, Icarus Verilog, Yosys with `read_slang`,
Magic (for `make layout`), OpenROAD, KLayout and the OpenROAD flow scripts in `$FLOW_HOME`
(for `make flow`),
Tcl 8.6, Python 3 with numpy (the model's spectrum) and matplotlib (the datasheet's plots,
which `.ci/run` installs with pip), and `signoff`, the sign-off command. `signoff run` ends with one verdict line, and only
a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

Run the modulator at the typical corner:

    make modulator-tt

Run the measurement tests:

    make test

Run the logic bench and the reset test of the gate netlist in Icarus:

    make logic

Run the model at one corner:

    signoff sim signoff/lazuli_gate.toml model --corner tt

`make signoff` runs every bench at every locked corner and the mismatch samples, as CI does.
