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
kit. After reset the logic runs the ring free, counts its transitions over 8 clocks at trim 0,
picks a start code from a table, and steps up at most twice until a count of 50 in 8 clocks
(44.6 MHz) is reached. The ring then runs between 42.9 and 46.9 MHz, and ready rises within
48 clocks. You must reset the converter after a change of 10 C or 2 % of supply.

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit 7ef2254, which starts
`signoff run signoff/lazuli_gate.toml` (every bench at the four locked corners and four mismatch
samples, eight modulator runs at a time on eight cores) and `signoff run signoff/ring.toml` at
once. Unless a row says extracted, every figure is from the schematic with estimated wire loads,
and the logic runs as RTL in co-simulation. Noise is an estimate from .noise, because ngspice's
transient is noiseless. The modulator's run time is its own `run_minutes` at tt beside the other
runs.

| Bench | Figure | Source | tt | slow_hot | slow_cold | fast_cold | Limit |
|---|---|---|---|---|---|---|---|
| `modulator` | error_pct (% of full scale) | schematic | 0.78 | 1.17 | 1.17 | 0.39 | 0.75 at tt, unmet; 1.5 |
| `modulator` | mean codes at -50, 0, +50 % | schematic | 2.5313, 3.5, 4.4688 | 2.5313, 3.5, 4.4531 | 2.5156, 3.5156, 4.4531 | 2.5156, 3.5156, 4.5 | 2.5, 3.5, 4.5 |
| `modulator` | error_pct in mismatch samples 1 to 4 | schematic | 0.78, 0.78, 0.39, 1.17 | | | | 1.5 |
| `modulator` | power_mw | schematic | 1.58 | 1.05 | 1.34 | 2.53 | 3 at tt |
| `modulator` | cal_mhz (calibrated ring) and trim | schematic | 44.26, 19 | 43.28, 35 | 44.09, 27 | 44.81, 9 | 42.9 to 46.9 |
| `modulator` | window_offset_ns (window centre to carrier minimum) | schematic | 0.073 | 0.104 | 0.054 | 0.041 | 0.1 at tt |
| `modulator` | run_minutes | | 25.3 | 23.3 | 24.7 | 27.2 | 60 |
| `noise` | vn_uv (uV rms) | schematic | 25.7 | 31.7 | 22.9 | 19.7 | 35 |
| `ota` | pm_deg | schematic | 73.8 | 78.9 | 80.9 | 68.1 | 55 |
| `ota` | gain_db | schematic | 69.9 | 66.2 | 72.6 | 70.7 | 50 |
| `ota` | cm_pm_deg | schematic | 67.9 | 72.9 | 66.5 | 63.0 | 45 |
| `ota` | lag_ns at the comparator inputs | schematic | 0.0001 | 0.015 | 0.022 | 0.004 | 0.1 |
| `ota` | startup_ns | schematic | 627 | 763 | 588 | 487 | 1000 |
| `ring` | inl_pct | schematic | 0.22 | 0.36 | 0.15 | 0.30 | 0.5, judged extracted |
| `ring` | freq_mhz at trim 20 | schematic | 45.3 | 34.9 | 39.5 | 60.7 | |
| `ring_start` | freq_mhz at trim 0 | extracted | 13.6 | 10.6 | 12.2 | 18.5 | 50 |
| `bias` | startup_ns | schematic | 327 | 558 | 319 | 287 | 1000 |
| `bias` | pm_deg | schematic | 60.4 | 63.9 | 60.4 | 55.8 | 45 |
| `carrier` | pm_deg | schematic | 59.9 | 65.5 | 61.8 | 63.4 | 45 |
| `carrier` | lost_pulses over 10 to 90 % duty | schematic | 0 | 0 | 0 | 0 | 0 |
| `carrier` | pp_v | schematic | 0.49 | 0.31 | 0.44 | 0.81 | |
| `carrier` | comparator delay_spread_ns | schematic | 0.15 | 0.11 | 0.31 | 0.31 | |
| `dac` | dc_error_pct (charge per code and bit edges) | schematic | 0.035 | 0.059 | 0.434 | 0.026 | 0.05 at tt, 0.5 |

The crossed-supply rows are met on the schematic: the carrier's mean sits 101.5 mV above vcm on
fast silicon at -40 C and 1.08 V (100 to 120 mV), the ring at trim 0 there runs 34.1 MHz (at
most 50), and at trim 63 on slow silicon at 85 C and 1.32 V it runs 63.0 MHz (at least 42.9).
The logic's flow (`doc/logic_flow.rst`) gives a setup slack of 0.814 ns, a hold slack of
0.116 ns and a clk-to-clkq skew of 0.083 ns (at most 0.1) over its slow and fast corners, with
no router violation but 11 chip density markers from KLayout. The ring's layout
(`doc/ring_layout.rst`) passes DRC, LVS and extraction in `signoff/ring.toml`, and its planted
layout fault is caught by LVS. At tt, with the other runs beside them, the benches took 51 s
(`noise`), 60 s (`ota`), 4.3 min (`ring`), 4 s (`bias`), 2.6 min (`carrier`) and 2.7 min
(`dac`), and the flow 8.2 min. The whole of CI took 40 minutes and ended in SIGNOFF OPEN for
the models configuration (only rows listed in `signoff/pending` fail) and SIGNOFF PASS for the
ring.

The DC transfer now carries no offset from the DAC's bit edges, which used to pull every level
0.03 to 0.06 code low. Every corner and mismatch sample meets its 1.5 %, but the typical row
misses by two counts in 64: the eight runs together show a compression near -2 % of the span
that most likely came with the DAC's slower window gates, and the 64-cycle window term sits on
top of it. The drawn ring is not yet simulated in the models configuration, because its nodes
carry 11 to 13 fF of wiring and the calibration cannot reach its band at the slow corners with
it. The model's agreement with the transistors is not built yet. The logic bench
(`doc/logic.rst`) passes 83 of its 87 cases. The other four are the rings at 47 MHz on trim 0,
which no trim can bring down into the band, and they are printed as listed misses. The reset test of the
gate netlist finds no unknown output. `signoff/pending` lists every open item with its figure.

The real-number model (`doc/model.rst`) is not in the CI run above. Run by `signoff sim` at each
corner, its bench gives an SNDR of 67.25 dB at tt, 66.05 dB at slow_hot, 70.68 dB at slow_cold
and 66.18 dB at fast_cold for a -3 dBFS tone, with noise estimated from .noise and the ring's
jitter estimated, so the row is met at every corner with 0.05 dB to spare at slow_hot. Its fits and loop took 3.5 to 4.2 minutes of
one core at a corner beside other runs. `make model-levels`, `make model-window` and
`make model-duty` record its sweeps at tt in `doc/model_sweeps.rst`.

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
