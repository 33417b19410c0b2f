* lo_tcap_hp: high-pass series capacitor, 4-bit trim, switched on the LO pin side
.subckt lo_tcap_hp A B G0 G1 G2 G3 GB0 GB1 GB2 GB3 VCM VSS
xfixed A B cap_cmim w=17.50u l=17.50u

* binary bits
* Switches sit on the pin side, which is held near VDD/4, so they see full gate
* drive. Widths hold R_on*C_bit near 4 % of tau at tt.
xcap0 A x0 cap_cmim w=2.81u l=2.81u
xcap1 A x1 cap_cmim w=4.00u l=4.00u
xcap2 A x2 cap_cmim w=5.67u l=5.67u
xcap3 A x3 cap_cmim w=8.05u l=8.05u
xsw0 x0 G0 B VSS sg13_lv_nmos w=2.8u l=0.13u ng=1 as=0.95p ad=0.95p ps=6.28u pd=6.28u
xsw1 x1 G1 B VSS sg13_lv_nmos w=5.6u l=0.13u ng=2 as=0.95p ad=0.95p ps=6.28u pd=6.28u
xsw2 x2 G2 B VSS sg13_lv_nmos w=11.2u l=0.13u ng=4 as=1.90p ad=1.90p ps=12.56u pd=12.56u
xsw3 x3 G3 B VSS sg13_lv_nmos w=22.4u l=0.13u ng=8 as=3.81p ad=3.81p ps=25.12u pd=25.12u

* keepers, one a switch node, on while their bit is off
* An off bit's switch node has no DC path of its own, so it would sit near
* VSS and swing below it. A long, narrow NMOS on the bit's complement holds
* it at VCM, about 100 kohm against 20 kohm for the smallest bit at
* 2.75 GHz. The keeper of an on bit is off and adds no channel to the node.
xkeep0 x0 GB0 VCM VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
xkeep1 x1 GB1 VCM VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
xkeep2 x2 GB2 VCM VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
xkeep3 x3 GB3 VCM VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
.ends lo_tcap_hp
