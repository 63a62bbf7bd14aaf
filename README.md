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

The RZ window is clkq, high from T/4 to 3T/4 and centred on the carrier minimum. An rsil
resistor R_z in series with each C_int cancels the integrator's lag, and the OTA's tail copies a
beta multiplier on rsil, so the loop's unity gain and the R_z C_int zero both follow R C of the
kit. After reset the logic runs the ring free, counts its transitions over 8 clocks at trim 0,
picks a start code from a table, and steps up at most twice until a count of 49 in 8 clocks
(43.75 MHz) is reached. The ring then runs between 42.9 and 46.9 MHz, and ready rises within
48 clocks. You must reset the converter after a change of 10 C or 2 % of supply.

## Results

The figures below come from one `signoff run signoff/lazuli_gate.toml` on the schematic (no
layout is extracted yet), with the logic as RTL in co-simulation. Noise is an estimate from
.noise, because ngspice's transient is noiseless. The run time is that of one bench at one
corner on one core.

| Bench | Figure | tt | slow_hot | slow_cold | fast_cold | Limit | Run time |
|---|---|---|---|---|---|---|---|
| `modulator` | error_pct, power_mw | no value | no value | no value | no value | 0.75 % at tt, 1.5 %, 3 mW | over 60 min |
| `noise` | vn_uv (uV rms) | 25.1 | 31.1 | 22.1 | 19.1 | at most 35 | 20 s |
| `ota` | pm_deg | 70.0 | 79.1 | 70.8 | 58.7 | at least 55 | 35 s |
| `ota` | gain_db | 70.7 | 66.7 | 71.9 | 71.6 | at least 50 | |
| `ota` | ugf_mhz | 265 | 158 | 365 | 455 | design 200 | |
| `ota` | cm_pm_deg | 64.6 | 69.8 | 61.0 | 59.6 | at least 45 | |
| `ota` | lag_ns | 0.60 | 1.00 | 0.44 | 0.35 | own row, at most 0.1 | |
| `ring` | inl_pct | 0.078 | 0.338 | 0.128 | 0.216 | at most 0.5, extracted | 4 min |
| `ring` | freq_mhz at the reset trim (6) | 46.0 | 35.4 | 41.1 | 61.9 | 42.9 to 46.9 after calibration | |
| `bias` | startup_ns | 329 | 554 | 319 | 282 | at most 1000 | 20 s |
| `bias` | pm_deg | 60.3 | 63.9 | 60.3 | 55.7 | at least 45 | |
| `carrier` | pm_deg | 50.7 | 59.4 | 58.6 | 65.8 | at least 45 | 3 min |
| `carrier` | pp_v | 0.50 | 0.32 | 0.45 | 0.82 | | |
| `carrier` | comparator delay at 50 % duty, rise / fall (ns) | 0.98 / 0.78 | 1.29 / 1.20 | 0.91 / 1.05 | 0.71 / 0.52 | | |

The whole modulator on transistors does not yet give a figure. At tt the run had not finished
after 60 minutes, with seven other runs beside it, and five of the eight corner and mismatch runs
stop with ngspice's "timestep too small" during a transition of the PWM comparator. An earlier
run of the same top cell, with earlier versions of the carrier and the comparator, converted the
-50 % level to a mean code of 2.484 against 2.5 (0.39 % of full scale) before it stopped in the
same way. The loop therefore closes with the right sign, but no DC row is met yet.

The rows of the model (SNDR and its agreement with the transistors), the logic bench and the
logic's flow are not built yet, and `signoff/pending` lists them with every other open item.
The DAC sink units hold 90 um2 of gate each, and the noise bench splits the total into its
sources: at tt the input resistors give 12.9 uV, the DAC 15.8 uV thermal and 6.9 uV flicker,
and the OTA 10.7 uV.

## Set-up

The project needs the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, ngspice 45 with its XSPICE
code models and Icarus Verilog's `ivlng` library, Icarus Verilog, Yosys with `read_slang`,
Tcl 8.6 and `signoff`, the sign-off command. `signoff run` ends with one verdict line, and only
a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

Run the modulator at the typical corner:

    make modulator-tt

Run the measurement tests:

    make test

`make signoff` runs every bench at every locked corner and the mismatch samples, as CI does.
