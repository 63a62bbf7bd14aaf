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
leaves no charge on the virtual grounds. An rsil
resistor R_z in series with each C_int cancels the integrator's lag, and the OTA's tail copies a
beta multiplier on rsil, so the loop's unity gain and the R_z C_int zero both follow R C of the
kit. After reset the logic runs the ring free, counts its transitions over 8 clocks at trim 0,
picks a start code from a table, and steps up at most twice until a count of 50 in 8 clocks
(44.6 MHz) is reached. The ring then runs between 42.9 and 46.9 MHz, and ready rises within
48 clocks. You must reset the converter after a change of 10 C or 2 % of supply.

## Results

The figures below come from one run of `.ci/run` on a clean clone (`signoff run
signoff/lazuli_gate.toml`, all benches at the four locked corners and four mismatch samples,
eight runs at a time on eight cores). Every figure is from the schematic with estimated wire
loads, and the logic runs as RTL in co-simulation. The ring has since been drawn, and its
benches now simulate the extracted layout (see `doc/ring_layout.rst` for its figures). Noise is an
estimate from .noise, because ngspice's transient is noiseless. The run time is that of one
bench at tt with the other runs beside it (the modulator's over all its corners and samples).

| Bench | Figure | tt | slow_hot | slow_cold | fast_cold | Limit | Run time |
|---|---|---|---|---|---|---|---|
| `modulator` | error_pct (% of full scale) | 1.56 | 1.95 | 1.17 | 1.17 | 0.75 at tt, 1.5, unmet | 22 to 27 min |
| `modulator` | mean codes at -50, 0, +50 % | 2.4375, 3.4375, 4.4375 | 2.4375, 3.4219, 4.4531 | 2.4531, 3.4531, 4.5 | 2.4688, 3.4531, 4.4531 | 2.5, 3.5, 4.5 | |
| `modulator` | error_pct in four mismatch samples | 1.95 in each | | | | 1.5, unmet | |
| `modulator` | power_mw | 1.55 | 1.02 | 1.31 | 2.49 | 3 at tt | |
| `modulator` | cal_mhz (calibrated ring) and trim | 44.41, 18 | 43.28, 32 | 42.98, 23 | 44.34, 8 | 42.9 to 46.9 | |
| `modulator` | window_offset_ns (clkq centre to carrier minimum) | 0.156 | 0.229 | 0.191 | 0.094 | | |
| `noise` | vn_uv (uV rms) | 25.7 | 31.7 | 22.9 | 19.7 | 35 | 6 s |
| `ota` | pm_deg | 73.7 | 78.8 | 80.8 | 68.0 | 55 | 62 s |
| `ota` | gain_db | 69.9 | 66.2 | 72.6 | 70.7 | 50 | |
| `ota` | cm_pm_deg | 68.1 | 73.1 | 66.7 | 63.4 | 45 | |
| `ota` | lag_ns at the comparator inputs | 0.003 | 0.013 | 0.020 | 0.001 | 0.1 | |
| `ota` | startup_ns | 627 | 763 | 592 | 487 | 1000 | |
| `ring` | inl_pct | 0.34 | 0.52 | 0.54 | no value | 0.5, extracted, unmet | 4.2 min |
| `ring` | freq_mhz at trim 20 | 46.6 | 35.9 | 40.8 | 62.4 | | |
| `bias` | startup_ns | 327 | 558 | 319 | 287 | 1000 | 4 s |
| `bias` | pm_deg | 60.4 | 63.9 | 60.4 | 55.8 | 45 | |
| `carrier` | pm_deg | 48.7 | 49.0 | 51.6 | 54.7 | 45 | 3.2 min |
| `carrier` | lost_pulses over 10 to 90 % duty | 0 | 0 | 0 | 0 | 0 | |
| `carrier` | pp_v | 0.49 | 0.32 | 0.44 | 0.81 | | |
| `carrier` | comparator delay_spread_ns | 0.25 | 0.13 | 0.30 | 0.44 | | |
| `dac` | dc_error_pct (offset and gain of the charge per code) | 0.012 | 0.56 | 0.34 | 0.24 | 0.05 at tt, 0.5, unmet at slow_hot | 38 s |

The crossed-supply rows are met. The carrier's mean sits 101.9 mV above vcm on fast silicon at
-40 C and 1.08 V (100 to 120 mV), the ring at trim 0 there runs 35.2 MHz (at most 50), and the
ring at trim 63 on slow silicon at 85 C and 1.32 V runs 64.7 MHz (at least 42.9). The whole of
CI took 32 minutes.

The ring's phase buffers have since gained a weak keeper, and the table's ring rows predate it.
With it, the `ring` bench run one corner at a time with `signoff sim` gives an INL of 0.26, 0.82,
0.13 and 0.08 % at tt, slow_hot, slow_cold and fast_cold, and every phase output changes once per
transition. The ring at trim 0 runs 34.1 MHz on fast silicon at -40 C and 1.08 V, and at trim 63
63.0 MHz on slow silicon at 85 C and 1.32 V. The modulator at fast_cold runs to the end in
26.4 minutes with a DC error of 1.56 % (mean codes 2.46875, 3.4375 and 4.4375, against 1.17 %
in the table). The other corners and the mismatch samples have not been run with the keeper yet.

The whole modulator now runs to the end at every corner and in every mismatch sample, and its
loop, calibration and power behave as designed. The DC rows are not met. Every level settles
0.03 to 0.06 code low, because each DAC bit edge leaves about +0.014 code of charge whichever
way it switches, and the loop sees about 4.5 edges a clock. The `dac` bench takes its codes
away from the edges, so it does not show this yet. The ring's INL misses at slow_hot, because
each stop moves the ring's phase by an amount that depends on where in a transition it stops
(see `doc/design_notes.rst`). The model (SNDR and its agreement with the transistors) and the logic
bench are not built yet. The logic is routed by the stock OpenROAD flow with no router violation
and positive slack at the slow and fast corners (`doc/logic_flow.rst`), but KLayout still reports
11 chip density markers on it. `signoff/pending` lists every open item with its
figure.

## Set-up

The project needs the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, ngspice 45 with its XSPICE
code models and Icarus Verilog's `ivlng` library, Icarus Verilog, Yosys with `read_slang`,
Magic (for `make layout`), OpenROAD, KLayout and the OpenROAD flow scripts in `$FLOW_HOME`
(for `make flow`),
Tcl 8.6 and `signoff`, the sign-off command. `signoff run` ends with one verdict line, and only
a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

Run the modulator at the typical corner:

    make modulator-tt

Run the measurement tests:

    make test

`make signoff` runs every bench at every locked corner and the mismatch samples, as CI does.
