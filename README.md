# lazuli-gate

lazuli-gate is a continuous-time delta-sigma modulator for the baseband receive path of an IHP
SG13G2 radio. It converts 1 MHz of signal bandwidth at 100 MS/s from a 400 mVpp differential
full scale. An active-RC integrator drives a clock-synchronous pulse-width modulator, whose pulse
gates a seven-stage current-starved ring oscillator. The ring's phase is sampled every clock, so
the ring adds a first-order difference to the loop and the quantization noise is shaped by
(1 - z^-1)^2. Each of the seven sampled phase bits drives one unit of a return-to-zero DAC, and
the ring's rotation gives the DAC element rotation for free.

```
 vinp ─R_in─┬──────────┐   ┌─C_int─┐                 carrier (triangle, minimum at T/2)
 vinn ─R_in─┼┐         ├───┤  OTA  ├──R_s──┬─ cp/cn ─┐      │
            ││ RZ DAC ─┘   └───────┘       │         ├─ PWM comparator ─ gate ─┐
            ││ (7 units, T/4 to 3T/4) NRZ ─┘         │                          │
            │└───────────────────────────────────────┘        7-stage gated ring ─ ph[6:0]
            │                                                                  │
            └── dac[6:0], clk, clkq, swap ◄── logic (divide, sample, XOR) ◄────┘
 clk2x (200 MHz) ─► logic          vref ─ bias V-to-I (R_b = 4 R_in + 40 ohm) ─ mirrors
```

The mean output code is 3.5 + 10 x V_id (volts), so -50 %, 0 and +50 % of full scale give 2.5,
3.5 and 4.5. The gain is set by the ratio of R_b to R_in, because the DAC unit current is
VREF / R_b and R_b is four R_in units in series.

## Results

RESULTS_TABLE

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
