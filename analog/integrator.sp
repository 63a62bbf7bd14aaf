* Integrator network
.subckt integrator vss vinp vinn xa xb outp outn cp cn

* input resistors, the R_in unit of R_b
xrinp vinp xa vss rsil w=1u l=727.3u
xrinn vinn xb vss rsil w=1u l=727.3u

* integrating capacitors, 2.6 pF
xcinp xa zp cap_cmim w=41.6u l=41.6u
xcinn xb zn cap_cmim w=41.6u l=41.6u

* cancel the integrator lag
* R_z C_int (0.78 ns at tt) matches the loop's lag plus the delay of R_s into the
* comparator. Both follow R C of the kit, because the OTA's gm follows 1/R of rsil.
xrzp zp outp vss rsil w=2u l=85.4u $ 302 ohm
xrzn zn outn vss rsil w=2u l=85.4u

* series resistors to the comparator, crossed
xrsp outn cp vss rsil w=1u l=143.1u $ 1 kohm: about 50 ps with the comparator's input
xrsn outp cn vss rsil w=1u l=143.1u

* wire loads, estimates from the floorplan sketch
cwvinp vinp vss 8f
cwvinn vinn vss 8f
cwxa xa vss 12f
cwxb xb vss 12f
cwoutp outp vss 8f
cwoutn outn vss 8f
cwcp cp vss 16f
cwcn cn vss 16f
cwzp zp vss 1f
cwzn zn vss 1f
.ends integrator
