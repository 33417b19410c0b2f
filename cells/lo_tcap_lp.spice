* lo_tcap_lp: low-pass shunt capacitor, 4-bit trim, switched to VSS
.subckt lo_tcap_lp A G0 G1 G2 G3 GB0 GB1 GB2 GB3 VKEEP VSS
* fixed part re-centred on the extraction (-31 fF): gate-node wiring and the drawn coupling
xfixed A VSS cap_cmim w=9.13u l=9.13u

* binary bits
* Steps are 8.6 fF, 2 % of the section with Cin, scaled up because the
* blocking capacitor in series with the branch shrinks the section's change.
xcap0 A x0 cap_cmim w=2.83u l=2.83u
xcap1 A x1 cap_cmim w=4.02u l=4.02u
xcap2 A x2 cap_cmim w=5.72u l=5.72u
xcap3 A x3 cap_cmim w=8.11u l=8.11u
xsw0 x0 G0 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=3 as=1.53p ad=1.53p ps=10.02u pd=10.02u
xsw1 x1 G1 VSS VSS sg13_lv_nmos w=18u l=0.13u ng=6 as=3.06p ad=3.06p ps=20.04u pd=20.04u
xsw2 x2 G2 VSS VSS sg13_lv_nmos w=36u l=0.13u ng=12 as=6.12p ad=6.12p ps=40.08u pd=40.08u
xsw3 x3 G3 VSS VSS sg13_lv_nmos w=72u l=0.13u ng=18 as=12.24p ad=12.24p ps=78.12u pd=78.12u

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
