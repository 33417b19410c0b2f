* lo_bias: tail mirrors from IBIAS and the shifter common mode VB
.subckt lo_bias VDD VSS IBIAS NB_A NB_B NBX_A NBX_B VB

* reference, 25 uA a finger like every tail finger
xref IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=0.26u ng=2 as=1.2p ad=0.6p ps=5.2u pd=0.6u

* tail gates, each filtered on its own
xrf_a IBIAS NB_A VSS rppd w=1u l=50u b=0
xrf_b IBIAS NB_B VSS rppd w=1u l=50u b=0
xrf_xa IBIAS NBX_A VSS rppd w=1u l=50u b=0
xrf_xb IBIAS NBX_B VSS rppd w=1u l=50u b=0
xcf_a NB_A VSS cap_cmim w=20u l=20u
xcf_b NB_B VSS cap_cmim w=20u l=20u
xcf_xa NBX_A VSS cap_cmim w=20u l=20u
xcf_xb NBX_B VSS cap_cmim w=20u l=20u

* VB: half an input-pair finger, near the pair's density, over a margin resistor
* A PMOS source has no room between VB and VDD at slow_cold, so a 1.5 kohm
* resistor feeds the stack. The margin then takes 3/4 of VDD - VGS and
* grows with the supply, where the tails need it least.
xrfeed VDD VB VSS rppd w=1u l=5.53u b=0
xreplica VB VB RSRC VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=1.6u
xrmargin RSRC VSS VSS rppd w=1u l=17.14u b=0
xcvb VB VSS cap_cmim w=36u l=36u

* wiring, estimated
cwire_ibias IBIAS VSS 5f
cwire_rsrc RSRC VSS 2f
cwire_vb VB VSS 10f
.ends lo_bias
