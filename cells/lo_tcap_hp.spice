* lo_tcap_hp: high-pass series capacitor, 4-bit trim, switched on the LO pin side
.subckt lo_tcap_hp A B G0 G1 G2 G3 GB0 GB1 GB2 GB3 VKEEP VSS
* fixed part centred by rc_trim on the extraction of the compact array
xfixed A B cap_cmim w=20.79u l=20.79u

* binary bits
* Switches sit on the pin side, which is held near VDD/4, so they see full gate
* drive. Widths hold R_on*C_bit near 4 % of tau at tt.
xcap0 A x0 cap_cmim w=3.42u l=3.42u
xcap1 A x1 cap_cmim w=4.87u l=4.87u
xcap2 A x2 cap_cmim w=6.90u l=6.90u
xcap3 A x3 cap_cmim w=9.80u l=9.80u
xsw0 x0 G0 B VSS sg13_lv_nmos w=4.2u l=0.13u ng=2 as=0.71p ad=0.71p ps=4.88u pd=4.88u
xsw1 x1 G1 B VSS sg13_lv_nmos w=8.4u l=0.13u ng=3 as=1.43p ad=1.43p ps=9.42u pd=9.42u
xsw2 x2 G2 B VSS sg13_lv_nmos w=16.8u l=0.13u ng=6 as=2.86p ad=2.86p ps=18.84u pd=18.84u
xsw3 x3 G3 B VSS sg13_lv_nmos w=33.6u l=0.13u ng=12 as=5.71p ad=5.71p ps=37.68u pd=37.68u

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
.ends lo_tcap_hp
