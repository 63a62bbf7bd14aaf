* Triangle carrier
.subckt carrier vdd vss clk tri vcm ibp ibn

* local bias lines
* one unit: 5 uA feeds the local NMOS line
xi0 nb ibp vdd vdd sg13_lv_pmos w=2u l=2u
* NMOS unit, long L: sink and tail matching
xnb nb nb vss vss sg13_lv_nmos w=4u l=2u
* one NMOS unit into the PMOS line
xi1 pb nb vss vss sg13_lv_nmos w=4u l=2u
* PMOS unit, W/L 15: deep weak inversion, saturates near 0.08 V at the top of the ramp
xpb pb pb vdd vdd sg13_lv_pmos w=30u l=2u
* one NMOS unit into the PMOS cascode bias
xi2 pc nb vss vss sg13_lv_nmos w=4u l=2u
* W/L 3: Vsg above the unit's, leaves about 0.1 V across the source
* The cascode leaves saturation near pc + |Vth|, so a small overdrive here keeps the
* ramp straight to about 0.12 V under vdd (ff, -40 C, 1.08 V needs 0.96 V).
xpc pc pc vdd vdd sg13_lv_pmos w=6u l=2u
* one PMOS unit into the NMOS cascode bias
xi3 nc pb vdd vdd sg13_lv_pmos w=30u l=2u
* W/L 0.2: Vgs above the unit's, leaves about 0.2 V across the sink
xnc nc nc vss vss sg13_lv_nmos w=0.4u l=2u
* 0.5 pF: holds pc while the cascode sources move at each edge
xcpc pc vdd cap_cmim w=18u l=18u
* 0.5 pF: holds nc likewise
xcnc nc vss cap_cmim w=18u l=18u

* clock driver
* two inverters: clkb is the complement, clkt the true phase
xd1n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u
* PMOS twice the NMOS: balanced edges
xd1p clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
* same as the first stage
xd2n clkt clkb vss vss sg13_lv_nmos w=1u l=0.13u
* same as the first stage
xd2p clkt clkb vdd vdd sg13_lv_pmos w=2u l=0.13u

* charging source, steered at its own drain
* 5 units: 25 uA carrier current
xsrc sp pb vdd vdd sg13_lv_pmos w=30u l=2u m=5
* minimum L: switch into the tri cascode while clk is low
xpst it clkt sp vdd sg13_lv_pmos w=4u l=0.13u
* same as xpst: dump path while clk is high
xpsd id clkb sp vdd sg13_lv_pmos w=4u l=0.13u
* wide, short: cascode with 0.06 V drop, keeps sp still as tri moves
xpct tri pc it vdd sg13_lv_pmos w=24u l=0.5u ng=4
* same as xpct: the dump path sees the same sp
xpcd vss pc id vdd sg13_lv_pmos w=24u l=0.5u ng=4
* half unit: keeps the idle cascode conducting, so its source recovers fast
xpbt it pb vdd vdd sg13_lv_pmos w=15u l=2u
* half unit: the same for the dump cascode
xpbd id pb vdd vdd sg13_lv_pmos w=15u l=2u

* discharging sink, steered at its own drain
* 4.5 units: 22.5 uA fixed part of the sink
* The half unit centres the trim, which must cover a source that is fully saturated at
* slow_hot and short of headroom at the top of the ramp at ff, -40 C and 1.08 V.
xsnk sn nb vss vss sg13_lv_nmos w=4u l=2u m=4
xsnh sn nb vss vss sg13_lv_nmos w=2u l=2u
* one unit on the servo line: the trimmed part, near 5 uA
xtrm sn nt vss vss sg13_lv_nmos w=4u l=2u
* minimum L: switch into the tri cascode while clk is high
xnst jt clkt sn vss sg13_lv_nmos w=2u l=0.13u
* same as xnst: dump path while clk is low
xnsd jd clkb sn vss sg13_lv_nmos w=2u l=0.13u
* wide, short: cascode with 0.1 V drop, keeps sn still as tri moves
xnct tri nc jt vss sg13_lv_nmos w=8u l=0.5u ng=2
* same as xnct for the dump path
xncd vdd nc jd vss sg13_lv_nmos w=8u l=0.5u ng=2
* half unit: keeps the idle cascode conducting
xnbt jt nb vss vss sg13_lv_nmos w=2u l=2u
* half unit: the same for the dump cascode
xnbd jd nb vss vss sg13_lv_nmos w=2u l=2u

* carrier capacitor
* 159 fF: with the devices, the comparator's 54 fF lead capacitor and the wire, 0.49 V pp at tt
xct tri vss cap_cmim w=10.3u l=10.3u

* level reference, vcm + 0.11 V
* one unit lifts a mid-supply divider by I_u R/2: a resistor ratio like the bias
* current, so no device threshold enters the 0.11 V (vcm is left unused, the
* divider gives the same vdd/2)
xrp ref ibp vdd vdd sg13_lv_pmos w=2u l=2u
* 42 kohm each: 21 kohm seen from ref
xrt vdd ref vss rsil w=0.5u l=3112u
* same as xrt
xrv ref vss vss rsil w=0.5u l=3112u
* 150 fF: absorbs the servo pair's kick on ref
xrc ref vss cap_cmim w=10u l=10u

* level servo: pair on tri, averaged by the capacitors behind it
* The pair sees tri directly because any resistor into tri would bend the ramps.
* The triangle swings through the pair's linear range, so the pair's mean
* current is linear in the carrier level, 2 I_t / pp per volt.
* one unit: 5.3 uA tail
xst st nb vss vss sg13_lv_nmos w=4u l=2u
* W/L 4: fast, light load on tri
xm1 d1 tri st vss sg13_lv_nmos w=2u l=0.5u
* same as xm1
xm2 d2 ref st vss sg13_lv_nmos w=2u l=0.5u
* W/L 8: diode load, fast
xpd1 d1 d1 vdd vdd sg13_lv_pmos w=4u l=0.5u
* same as xpd1
xpd2 d2 d2 vdd vdd sg13_lv_pmos w=4u l=0.5u

* proportional path
* copy 1: the tri-side current into the trim diode
xpk nt d1 vdd vdd sg13_lv_pmos w=4u l=0.5u
* NMOS unit: mirrors 1:1 into xtrm
xnt nt nt vss vss sg13_lv_nmos w=4u l=2u
* 0.6 pF: 30 MHz pole, removes the 100 MHz square wave from the trim
xcf nt vss cap_cmim w=20u l=20u

* integral path
* copy 0.85: the ref-side current charges hold
xpj2 hold d2 vdd vdd sg13_lv_pmos w=3.4u l=0.5u
* same as xpj2 for the tri side
xpj1 e1 d1 vdd vdd sg13_lv_pmos w=3.4u l=0.5u
* long L: the mirror ratio must hold from 0.2 to 0.5 V on hold
xne1 e1 e1 vss vss sg13_lv_nmos w=1u l=4u
* same as xne1: discharges hold with the tri-side current
xnj hold e1 vss vss sg13_lv_nmos w=1u l=4u
* 1.44 pF: with xtr, sets the loop zero. With 1 pF the margin fell to 42 degrees
* on fast silicon with wcs passives at 85 C and 1.32 V.
xci hold vss cap_cmim w=31u l=31u
* long L: about 10 uS of trim per volt of hold, 0 to 13 uA range
xtr nt hold vdd vdd sg13_lv_pmos w=2u l=4u

* wire estimates
cwtri tri vss 6f $ estimate: 30 um to the comparator
cwnb nb vss 1f $ estimate
cwpb pb vss 1f $ estimate
cwpc pc vss 1f $ estimate
cwnc nc vss 1f $ estimate
cwclkb clkb vss 1f $ estimate
cwclkt clkt vss 1f $ estimate
cwsp sp vss 1f $ estimate
cwit it vss 1f $ estimate
cwid id vss 1f $ estimate
cwsn sn vss 1f $ estimate
cwjt jt vss 1f $ estimate
cwjd jd vss 1f $ estimate
cwref ref vss 1f $ estimate
cwst st vss 1f $ estimate
cwd1 d1 vss 1f $ estimate
cwd2 d2 vss 1f $ estimate
cwnt nt vss 1f $ estimate
cwe1 e1 vss 1f $ estimate
cwhold hold vss 1f $ estimate
.ends carrier
