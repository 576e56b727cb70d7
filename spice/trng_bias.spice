.subckt trng_bias vdd vss en vbn vbp vdd_core

* ENABLE INVERTER
* drives the core header gate, about 0.6 pF: on within about 3 ns at tt
XMinvp en_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* off in sleep, so no wider than the turn-on needs
XMinvn en_b en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CORE HEADER
* The bias, both rings and the sync inverter run from vdd_core, so the leakage of their inverters stops
* at this header in sleep. The PMOS diodes that set vbp sit on the same rail as the starve units they
* mirror to, so the header drop moves no unit current.
* Twenty fingers of 4 um: about 115 Ohm at ss, 1.08 V, 85 C, so about 10 mV at the core's 90 uA, and 26 nA off at ff, 1.32 V, 85 C
XMcore_head vdd_core en_b vdd vdd sg13_lv_pmos w=80u l=0.5u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
* 1.9 pF: carries the ring edges, so the header sees about the average current
XCcore vdd_core vss cap_cmim w=36u l=36u

* REFERENCE BRANCH
* about 17 mV drop at 5 uA; long to cut its sleep leakage into the vbn clamp
XMhead top en_b vdd_core vdd_core sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 140 kOhm in six legs: (1.2 V - header - vbn 0.48 V) / 5 uA at 260 Ohm/sq
XRref top vbn vss rppd w=0.5u l=45.3u b=5
* 1.125 NMOS starve units wide: the 5 uA reference sets a unit at 4.4 uA
XMdiode vbn vbn foot vss sg13_lv_nmos w=0.9u l=1.2u as=0.306p ad=0.306p ps=2.48u pd=2.48u
* wide: 0.3 mV drop at 5 uA, which moves the mirror ratio by under 0.5%
XMfoot foot en vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* PMOS MIRROR
* 2 NMOS starve units: the vbp branch needs 2 x Iunit to slew the PMOS starve gates of both rings
XMmirror1 mirror vbn vss vss sg13_lv_nmos w=0.8u l=1.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* unit 2 of 2
XMmirror2 mirror vbn vss vss sg13_lv_nmos w=0.8u l=1.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* stacks the mirror in sleep, which leaks 13 nA a unit at ff 85 C with vbp at vdd;
* about 40 mV drop in use
XMswitch vbp en mirror vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* half a PMOS starve unit, 1 of 2: the pair sets the unit at 8.9 uA
XMpdiode1 vbp vbp vdd_core vdd_core sg13_lv_pmos w=0.8u l=0.5u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* unit 2 of 2
XMpdiode2 vbp vbp vdd_core vdd_core sg13_lv_pmos w=0.8u l=0.5u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* START-UP KICK
* A 70 fF capacitor charged to vdd in sleep is shared onto vbn when en rises, which
* lifts vbn near its final value at once, so the PMOS branch starts without waiting
* for the resistor to charge the starve gates. It stays on vbn as a load to vss, not to vdd,
* so no supply noise reaches vbn through it. A larger kick overshoots at ss 85 C.
* minimum: recharges the kick capacitor in sleep, from vdd, since vdd_core is down then
XMpre kick en vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 2x minimum: shares the charge within about 1 ns; short, as long NMOS leak more here
XMshare vbn en kick vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 70 fF against about 220 fF on vbn: a 0.26 V kick at 1.08 V
XCkick kick vss cap_cmim w=6.8u l=6.8u

* SLEEP CLAMPS
* minimum: carries only the header leakage
XMclampn vbn en_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* minimum: carries only leakage. It clamps to vdd_core, because vbp held at vdd would forward-bias the
* diode drains into the collapsed core well
XMclampp vbp en vdd_core vdd_core sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* WIRE LOADS
* en_b: inverter to both headers and the clamp, about 40 um along the core header
Ccw_en_b en_b vss 4f
* top: header to resistor, about 5 um
Ccw_top top vss 0.5f
* foot: wide footer drain under both diode units, about 10 um
Ccw_foot foot vss 1f
* mirror: short strap from the mirror pair to the switch
Ccw_mirror mirror vss 0.5f
* kick: switch to capacitor, about 5 um
Ccw_kick kick vss 0.5f

.ends trng_bias
