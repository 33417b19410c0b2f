* lo_array: shifter, both polyphase filters, trim bank and replica
.include lo_tcap_hp.spice
.include lo_tcap_lp.spice
.include lo_tcap_ppf1.spice
.include lo_tcap_ppf2.spice
.include lo_shifter.spice
.include lo_ppf.spice
.include lo_trim_driver.spice

.subckt lo_array VSS VDD LOP LON VB HPP HPN LPP LPN AP AN BP BN TRIM0 TRIM1 TRIM2 TRIM3 RREP
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7

xdriver VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 G0 G1 G2 G3 GB0 GB1 GB2 GB3 lo_trim_driver
xshifter VSS LOP LON VB VCM HPP HPN LPP LPN G0 G1 G2 G3 GB0 GB1 GB2 GB3 VKEEP lo_shifter
xppf_a VSS VCM AP AN G0 G1 G2 G3 GB0 GB1 GB2 GB3 OUT0 OUT2 OUT4 OUT6 VKEEP lo_ppf
xppf_b VSS VCM BP BN G0 G1 G2 G3 GB0 GB1 GB2 GB3 OUT1 OUT3 OUT5 OUT7 VKEEP lo_ppf

* VCM at VDD/4 and the keepers' return VKEEP at VDD/2, from four equal segments
* An off switch node then sits at VDD/2 and keeps above VSS at the largest
* filter swing, while the switches themselves still see VCM.
* 40 um segments draw 29 uA at 1.2 V, which leaves the power for the buffer tails
xvcm_1 VDD vcm_1 VSS rppd w=1u l=40u b=0
xvcm_2 vcm_1 VKEEP VSS rppd w=1u l=40u b=0
xvcm_3 VKEEP VCM VSS rppd w=1u l=40u b=0
xvcm_4 VCM VSS VSS rppd w=1u l=40u b=0

* decoupling
xdecouple_vcm VCM VSS cap_cmim w=36.46u l=36.46u
xdecouple_vb VB VSS cap_cmim w=25.77u l=25.77u

* replica, eight units
xrep_1 RREP rep_1 VSS rppd w=2u l=1.5u b=0
xrep_2 rep_1 rep_2 VSS rppd w=2u l=1.5u b=0
xrep_3 rep_2 rep_3 VSS rppd w=2u l=1.5u b=0
xrep_4 rep_3 rep_4 VSS rppd w=2u l=1.5u b=0
xrep_5 rep_4 rep_5 VSS rppd w=2u l=1.5u b=0
xrep_6 rep_5 rep_6 VSS rppd w=2u l=1.5u b=0
xrep_7 rep_6 rep_7 VSS rppd w=2u l=1.5u b=0
xrep_8 rep_7 VSS VSS rppd w=2u l=1.5u b=0
.ends lo_array
