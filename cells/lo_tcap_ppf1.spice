* lo_tcap_ppf1: first polyphase stage capacitor, 4-bit trim
.subckt lo_tcap_ppf1 A B G0 G1 G2 G3 GB0 GB1 GB2 GB3 VKEEP VSS
* fixed part re-centred on the drawn coupling across each branch (+2.7 %)
xfixed A B cap_cmim w=8.65u l=8.65u

* binary bits, switched on the stage output side
xcap0 A x0 cap_cmim w=1.30u l=1.30u
xcap1 A x1 cap_cmim w=1.85u l=1.85u
xcap2 A x2 cap_cmim w=2.64u l=2.64u
xcap3 A x3 cap_cmim w=3.76u l=3.76u
xsw0 x0 G0 B VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.48u pd=3.48u
xsw1 x1 G1 B VSS sg13_lv_nmos w=2.8u l=0.13u ng=1 as=0.95p ad=0.95p ps=6.28u pd=6.28u
xsw2 x2 G2 B VSS sg13_lv_nmos w=5.6u l=0.13u ng=2 as=0.95p ad=0.95p ps=6.28u pd=6.28u
xsw3 x3 G3 B VSS sg13_lv_nmos w=11.2u l=0.13u ng=4 as=1.90p ad=1.90p ps=12.56u pd=12.56u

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
.ends lo_tcap_ppf1
