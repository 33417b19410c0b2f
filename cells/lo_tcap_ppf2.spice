* lo_tcap_ppf2: second polyphase stage capacitor, 4-bit trim
.subckt lo_tcap_ppf2 A B G0 G1 G2 G3 GB0 GB1 GB2 GB3 VKEEP VSS
* The stage went from three units to four, so every plate shrank with it.
* Centred on the schematic with 10 fF on each filter node.
xfixed A B cap_cmim w=5.77u l=5.77u

* binary bits, switched on the stage output side
* The 1.2 fF step is below the smallest cap_cmim, so the LSB is the smallest
* unit that rule MIM.f allows (1.15 um square, 2.2 fF) in series with 2.5 fF,
* one each side of its switch. A node between two plates would have no DC
* path, while both switch nodes have a keeper.
xcap0 A x0 cap_cmim w=1.15u l=1.15u
xcap0s z0 B cap_cmim w=1.20u l=1.20u
xcap1 A x1 cap_cmim w=1.23u l=1.23u
xcap2 A x2 cap_cmim w=1.77u l=1.77u
xcap3 A x3 cap_cmim w=2.52u l=2.52u
* switches at 0.4 of their old width, as in lo_tcap_ppf1
xsw0 x0 G0 z0 VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 as=0.177p ad=0.177p ps=1.72u pd=1.72u
xsw1 x1 G1 B VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 as=0.245p ad=0.245p ps=2.12u pd=2.12u
xsw2 x2 G2 B VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.503p ad=0.503p ps=3.64u pd=3.64u
xsw3 x3 G3 B VSS sg13_lv_nmos w=2.96u l=0.13u ng=2 as=0.503p ad=0.503p ps=3.64u pd=3.64u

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
