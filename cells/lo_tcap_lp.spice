* lo_tcap_lp: low-pass shunt capacitor, 4-bit trim, switched to VSS
.subckt lo_tcap_lp A G0 G1 G2 G3 GB0 GB1 GB2 GB3 VKEEP VSS
* fixed part centred by rc_trim on the extraction of the compact array
xfixed A VSS cap_cmim w=9.76u l=9.76u

* binary bits
* Steps are 9.8 fF, 2 % of the section with Cin, scaled up because the
* blocking capacitor in series with the branch shrinks the section's change.
* Bits and switches grew by 14 % when the blocking capacitor went to 2.0 pF.
xcap0 A x0 cap_cmim w=3.02u l=3.02u
xcap1 A x1 cap_cmim w=4.28u l=4.28u
xcap2 A x2 cap_cmim w=6.10u l=6.10u
xcap3 A x3 cap_cmim w=8.64u l=8.64u
xsw0 x0 G0 VSS VSS sg13_lv_nmos w=10.2u l=0.13u ng=3 as=1.74p ad=1.74p ps=11.38u pd=11.38u
xsw1 x1 G1 VSS VSS sg13_lv_nmos w=20.4u l=0.13u ng=6 as=3.48p ad=3.48p ps=22.77u pd=22.77u
xsw2 x2 G2 VSS VSS sg13_lv_nmos w=40.9u l=0.13u ng=12 as=6.95p ad=6.95p ps=45.53u pd=45.53u
xsw3 x3 G3 VSS VSS sg13_lv_nmos w=81.8u l=0.13u ng=18 as=13.90p ad=13.90p ps=88.74u pd=88.74u

* keepers, one a switch node, on while their bit is off
* An off bit's switch node has no DC path of its own, so it would sit near
* VSS and swing below it. A long, narrow NMOS on the bit's complement holds
* it at VKEEP (VDD/2). At tt it is about 100 kohm, against 20 kohm for the
* smallest bit at 2.75 GHz; at slow_cold it is near threshold and carries
* only leakage. The keeper of an on bit is off and adds no channel to the node.
xkeep0 x0 GB0 VKEEP VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
xkeep1 x1 GB1 VKEEP VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
xkeep2 x2 GB2 VKEEP VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
xkeep3 x3 GB3 VKEEP VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
.ends lo_tcap_lp
