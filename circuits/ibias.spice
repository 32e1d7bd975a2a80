* ibias: Oguey-style resistorless self-biased current reference with start-up, on vbat_sw.
* After H. J. Oguey and D. Aebischer, "CMOS Current Reference Without Resistance" (IEEE JSSC 32(7)):
* a weak-inversion pair M3:M4 (1:16, M3 at half the current) sets vx = UT ln 8 across the bottom of a
* self-cascode M1/M2 whose bottom device, in conduction, plays the resistor; the current follows
* mu*Cox*(W/L)*UT^2 (moderate/strong inversion of the self-cascode), with no resistor.
* Ports: vbat_sw vss on_h pbias.  Domain: vbat_sw (sg13_hv MOS only); on_h is raw-vbat logic.
* pbias is the gate of the unit PMOS source (sg13_hv_pmos w=4u l=8u, source on vbat_sw); XP0 is
* that unit, diode-connected, so a consumer's unit copies I0 one for one.
* Branches: pbias I0, g I0, h I0/2; 2.5 x I0 in all (architecture, Budgets: 0.6 uA at 2.2 V, tt).
* Start-up: k starts at 0 and holds the injector XNI on (pbias pulled to vss) until the sensor
* XPS, a copy of the reference current, lifts k to vbat_sw; then the inverter, sensor and injector
* carry no current.  Off (on_h = 0, vbat_sw pulled to 0): XPC ties pbias to vbat_sw while the rail
* falls, so pbias and the consumers' gates end at 0 instead of being kicked 0.3 V below vss.
* Figures, schematic, cold start through vswitch with every node at 0, pbias loaded by 8 units
* + 20 fF, one unit copy measured at |Vds| = 0.75 vbat_sw (scratch runs ibias/ib_CORNER.sp,
* ibias/ibsup_CORNER.sp, ibias/ibmm_CORNER_SEED.sp):
*   tt 2.2 V 27 C:        I0 196 nA, block 493 nA, within 2% by 7.3 us after on (DR-4: 15 us)
*   slow_cold 1.45 V 0 C: I0 163 nA, block 410 nA, within 2% by 1.3 us (7.7 us on a restart 29 us
*                         after power-down, from the residues)
*   fast_hot 2.8 V 70 C:  I0 238 nA, block 597 nA, within 2% by 6.9 us
*   I0 against vbat 1.45 to 2.8 V: +0.61% (tt), +0.66% (slow_cold), +0.56% (fast_hot), i.e. about 0.5%/V
*   mismatch, 5 seeds: tt 182 to 210 nA (block 459 to 523 nA), slow_cold 150 to 176 nA,
*   fast_hot 223 to 253 nA; every seed within 2% by 7.8 us.
*   Off: pbias, x, c within 45 mV of vss; the diode gates g, h and k discharge in subthreshold and
*   are still 0.05 to 0.27 V 0.93 ms after on falls (0.27 V at slow_cold): not yet at 0.
.subckt ibias vbat_sw vss on_h pbias
* PMOS mirror, sources on vbat_sw; L 8u as the consumers' unit so every copy sees the same L
XP0 pbias pbias vbat_sw vbat_sw sg13_hv_pmos w=4u l=8u ; the unit source (32 um^2), diode: I0, the consumers copy it one for one
XPG g     pbias vbat_sw vbat_sw sg13_hv_pmos w=4u l=8u ; one unit, I0 into the self-cascode: the full current gives g's slow node twice the gm (settling, DR-4)
XPH h     pbias vbat_sw vbat_sw sg13_hv_pmos w=2u l=8u ; half unit, I0/2 into M3: keeps the block at 2.5 x I0 (0.6 uA budget)
* self-cascode on the common gate g: M1 (three units) in conduction is the resistor, M2 saturated
XM2  g g x   vss sg13_hv_nmos w=1u l=14u ; top, W/L 1/14: sets I0 (about 200 nA at tt); m = S1/S2 = 3 puts it in moderate-strong inversion so vx rises with I and the loop settles fast
XM1a x g vss vss sg13_hv_nmos w=1u l=14u ; bottom, unit 1 of 3 (same unit as M2, so S1/S2 = 3 is a unit count, not a drawn ratio)
XM1b x g vss vss sg13_hv_nmos w=1u l=14u ; bottom, unit 2 of 3
XM1c x g vss vss sg13_hv_nmos w=1u l=14u ; bottom, unit 3 of 3
* weak-inversion pair: vx = UT ln(S4*I3/(S3*I4)) = UT ln(16/2), about 59 mV at tt
XM3  h h vss vss sg13_hv_nmos w=6u l=3u ; diode at I0/2, W/L 2: IC about 0.2 (weak inversion); 18 um^2, one unit of the pair
XM4a c h x vss sg13_hv_nmos w=6u l=3u ; M4 unit 1 of 16 at I0 in all: ratio 16 by repeated units (matching); L 3u for DIBL
XM4b c h x vss sg13_hv_nmos w=6u l=3u ; M4 unit 2 of 16
XM4c c h x vss sg13_hv_nmos w=6u l=3u ; M4 unit 3 of 16
XM4d c h x vss sg13_hv_nmos w=6u l=3u ; M4 unit 4 of 16
XM4e c h x vss sg13_hv_nmos w=6u l=3u ; M4 unit 5 of 16
XM4f c h x vss sg13_hv_nmos w=6u l=3u ; M4 unit 6 of 16
XM4g c h x vss sg13_hv_nmos w=6u l=3u ; M4 unit 7 of 16
XM4h c h x vss sg13_hv_nmos w=6u l=3u ; M4 unit 8 of 16
XM4i c h x vss sg13_hv_nmos w=6u l=3u ; M4 unit 9 of 16
XM4j c h x vss sg13_hv_nmos w=6u l=3u ; M4 unit 10 of 16
XM4k c h x vss sg13_hv_nmos w=6u l=3u ; M4 unit 11 of 16
XM4l c h x vss sg13_hv_nmos w=6u l=3u ; M4 unit 12 of 16
XM4m c h x vss sg13_hv_nmos w=6u l=3u ; M4 unit 13 of 16
XM4n c h x vss sg13_hv_nmos w=6u l=3u ; M4 unit 14 of 16
XM4o c h x vss sg13_hv_nmos w=6u l=3u ; M4 unit 15 of 16
XM4p c h x vss sg13_hv_nmos w=6u l=3u ; M4 unit 16 of 16
XMC pbias g c vss sg13_hv_nmos w=4u l=2u ; cascode on M4, gate on g: holds M4's drain near 0.26 V so vbat no longer reaches I0 through M4's DIBL (10%/V without, 0.5%/V with); 0.31 V across it at 1.45 V, ss, 0 C
* start-up: k = 0 means inject; a copy of the reference current sets k; no current once set
XPS k  pbias vbat_sw vbat_sw sg13_hv_pmos w=2u l=8u ; sensor, half unit: about 100 nA lifts k's 0.1 pF in about 2 us once pbias carries current, then sits at Vds = 0
XPK kb k vbat_sw vbat_sw sg13_hv_pmos w=1u l=1u ; inverter k -> kb, minimum-size logic: rail-to-rail in both states, so no static current
XNK kb k vss vss sg13_hv_nmos w=1u l=1u ; inverter k -> kb
XNI pbias kb vss vss sg13_hv_nmos w=1u l=2u ; injector: pulls pbias to vss while kb is high, so every mirror branch starts at once; L 2u limits the kick to about 12 uA at ff, 2.8 V
XCK vss k vss vss sg13_hv_nmos w=6u l=6u ; MOS capacitor on k (36 um^2, about 0.1 pF depleted): holds k near 0 against XPS's drain junction and XPK's gate while the rail rises
XPC pbias on_h vbat_sw vbat_sw sg13_hv_pmos w=4u l=1u ; off clamp: on while on_h = 0 and the rail falls, ties pbias to vbat_sw; off when on (gate at vbat, at or above vbat_sw); W/L 4 wins against M4 at 1.45 V, ss, 0 C
.ends ibias
