* comparator: auto-zeroed two-stage comparator
.subckt comparator RAMP COL AZ AZ_N VBN VBN2 OUT2 VDDA VSS
* C_C = 0.5 pF MIM each side (18.2u x 18.2u: 497 fF area + 3 fF fringe); matched pair,
* 50x the gate's ~10 fF so the input attenuation is ~0.97 and the column's 2 pF sees little.
XCR RAMP gr cap_cmim w=18.2u l=18.2u
XCC COL  gc cap_cmim w=18.2u l=18.2u
* input pair w=4u l=1u, 4 uA each: near weak inversion (gm ~ 90 uS) for speed; 4 um^2 each
* keeps their 1/f after CDS well inside the comparator's 0.45 mV (offset is auto-zeroed).
XM1 d1   gr tail VSS sg13_hv_nmos w=4u l=1u ng=1
XM2 out1 gc tail VSS sg13_hv_nmos w=4u l=1u ng=1
* mirror w=4u l=1u: V_SG ~ 1.0 V at 4 uA puts the balance >= 2.0 V at ss_cold so the PMOS
* AZ switches stay on; l=1u: small drain capacitance on out1 (speed), gain set by the clamp.
XM3 d1   d1 VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1
XM4 out1 d1 VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1
* tail: eight unit sinks from VBN (8 uA), separate instances; eight, not four, because the
* drawn out1 carries ~14 fF of wiring, and the side current sets its slew and so the delay.
* No cascode, so the tail node keeps headroom when the ramp side swings 0.6 V down.
XMT1 tail VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XMT2 tail VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XMT3 tail VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XMT4 tail VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XMT5 tail VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XMT6 tail VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XMT7 tail VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XMT8 tail VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1
* AZ switches, PMOS w=1u l=0.5u, well at VDDA: R_on ~ 50 kOhm at V_SG >= 2 V, so the switch
* zero (R_on x 0.5 pF) sits near the AZ loop's 5-6 MHz unity gain and PM stays ~97-100 deg;
* identical on both sides so their charge injection is mostly common mode. No dummies on
* gr/gc: their diffusions doubled the 85 C leakage into the 0.5 pF gate nodes.
XS1 gr AZ_N d1   VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XS2 gc AZ_N out1 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
* clamp: diode-connected PMOS on out1, w=0.3u l=4u (~5% of the side current at balance).
* Its conductance sets A1 ~ 28; when the STEP or the signal turns the column side off it
* holds out1 ~0.3 V above balance instead of VDDA, so out1 recovers by tracking, not slewing.
* out1's fall at the crossing (M2 pulling down) is not clamped.
XCL out1 out1 VDDA VDDA sg13_hv_pmos w=0.3u l=4u ng=1
* band limit at out1, after the clamp: out1's own capacitance (~35 fF: M2/M4/clamp/switch
* drains and C_2 in series with g2) on the clamped conductance gives the first-stage pole
* (~6 MHz, tau1 ~ 25 ns). No extra MIM: 10 fF more cost 1.5-3 counts of delay at ss_hot.
* stage 2 coupling cap 25 fF (4u x 4u): ~65% of out1's swing reaches g2; larger loads out1.
XC2 out1 g2 cap_cmim w=4u l=4u
* CS PMOS w=4u l=1u on 2 uA: gain ~60 at its AZ point; when out1 falls it turns on hard and charges
* OUT2 (~20 fF) within a few ns. Not 4 uA: its larger V_SG left the stage-2 AZ switch (XS3) too
* little V_SG at ss_cold, and the array found no operating point there.
XM5 OUT2 g2 VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1
* sink on VBN2, a line of the comparators' second stages alone (the bias cell's VBNKCOL, w=1u l=2u per
* 2 uA): all 40 columns' OUT2 swing together, and their sinks' gate charge, which moves as they leave
* and enter their linear region, kicks that line. w=1u l=2u carries a quarter of the channel charge of
* two l=4u units; its current's accuracy matters little (the stage is auto-zeroed).
XM6 OUT2 VBN2 VSS VSS sg13_hv_nmos w=1u l=2u ng=1
* stage-2 AZ: small PMOS gate-drain switch (g2 = OUT2 = VDDA - V_SG5 ~ 2.2 V during AZ),
* w=0.6u l=0.45u: its injection onto g2 (~40 fF), referred to the input through A1, stays
* below ~0.5 mV; half-size dummy on AZ takes part of the channel charge back. The dummy is
* the PCell's narrowest pmosHV (0.3 um), so the switch is twice that.
XS3 g2 AZ_N OUT2 VDDA sg13_hv_pmos w=0.6u l=0.45u ng=1
XD3 g2 AZ g2 VDDA sg13_hv_pmos w=0.3u l=0.45u ng=1
.ends comparator
