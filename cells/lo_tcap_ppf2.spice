* lo_tcap_ppf2: second polyphase stage capacitor, 4-bit trim
.subckt lo_tcap_ppf2 A B G0 G1 G2 G3 GB0 GB1 GB2 GB3 VKEEP VSS
* fixed part re-centred on the drawn coupling across each branch (+4 %)
xfixed A B cap_cmim w=6.51u l=6.51u

* binary bits, switched on the stage output side
* The 1.6 fF step is below the smallest cap_cmim, so the LSB is the smallest
* unit that rule MIM.f allows (1.15 um square, 2.0 fF) in series with 4.6 fF,
* one each side of its switch. A node between two plates would have no DC
* path, while both switch nodes have a keeper. The switch junctions add about
* 1.7 fF to the far side.
xcap0 A x0 cap_cmim w=1.15u l=1.15u
xcap0s z0 B cap_cmim w=1.70u l=1.70u
xcap1 A x1 cap_cmim w=1.40u l=1.40u
xcap2 A x2 cap_cmim w=2.00u l=2.00u
xcap3 A x3 cap_cmim w=2.84u l=2.84u
xsw0 x0 G0 z0 VSS sg13_lv_nmos w=1.3u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.28u pd=3.28u
xsw1 x1 G1 B VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.61p ad=0.61p ps=4.28u pd=4.28u
xsw2 x2 G2 B VSS sg13_lv_nmos w=3.7u l=0.13u ng=1 as=1.26p ad=1.26p ps=8.08u pd=8.08u
xsw3 x3 G3 B VSS sg13_lv_nmos w=7.4u l=0.13u ng=2 as=1.26p ad=1.26p ps=8.08u pd=8.08u

* keepers, one a switch node, on while their bit is off
* An off bit's switch node has no DC path of its own, so it would sit near
* VSS and swing below it. A long, narrow NMOS on the bit's complement holds
* it at VKEEP (VDD/2). At tt it is about 100 kohm, against 20 kohm for the
* smallest bit at 2.75 GHz; at slow_cold it is near threshold and carries
* only leakage. The keeper of an on bit is off and adds no channel to the node.
xkeep0 x0 GB0 VKEEP VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
xkeep0s z0 GB0 VKEEP VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
* While bit 0 is on, both of its keepers are off. A weak NMOS on G0 then ties
* the LSB's joined node to VSS, so its level does not rest on leakage. Tied to
* VKEEP the switch had no drive left at slow_cold, and tied to B the device's
* channel loaded the stage output.
xhold0 z0 G0 VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
xkeep1 x1 GB1 VKEEP VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
xkeep2 x2 GB2 VKEEP VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
xkeep3 x3 GB3 VKEEP VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
.ends lo_tcap_ppf2
