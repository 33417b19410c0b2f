* lo_tcap_lp: low-pass shunt capacitor, 4-bit trim, switched to VSS
.subckt lo_tcap_lp A G0 G1 G2 G3 GB0 GB1 GB2 GB3 VCM VSS
xfixed A VSS cap_cmim w=8.93u l=8.93u

* binary bits
* Steps are 5.7 fF rather than 2 % of the section, because the blocking
* capacitor in series with the branch scales the section's change by 0.75.
xcap0 A x0 cap_cmim w=2.31u l=2.31u
xcap1 A x1 cap_cmim w=3.28u l=3.28u
xcap2 A x2 cap_cmim w=4.67u l=4.67u
xcap3 A x3 cap_cmim w=6.62u l=6.62u
xsw0 x0 G0 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsw1 x1 G1 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=2.04p ad=2.04p ps=13.36u pd=13.36u
xsw2 x2 G2 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=8 as=4.08p ad=4.08p ps=26.72u pd=26.72u
xsw3 x3 G3 VSS VSS sg13_lv_nmos w=48u l=0.13u ng=12 as=8.16p ad=8.16p ps=52.08u pd=52.08u

* keepers, one a switch node, on while their bit is off
* An off bit's switch node has no DC path of its own, so it would sit near
* VSS and swing below it. A long, narrow NMOS on the bit's complement holds
* it at VCM, about 100 kohm against 20 kohm for the smallest bit at
* 2.75 GHz. The keeper of an on bit is off and adds no channel to the node.
xkeep0 x0 GB0 VCM VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
xkeep1 x1 GB1 VCM VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
xkeep2 x2 GB2 VCM VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
xkeep3 x3 GB3 VCM VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
.ends lo_tcap_lp
