* lo_ppf: two-stage RC polyphase filter, one input pair driven, four phases out
.subckt lo_ppf VSS VCM INP INN G0 G1 G2 G3 GB0 GB1 GB2 GB3 OUT1 OUT2 OUT3 OUT4 VKEEP

* input coupling to VCM
* 1.0 pF: with the stages at 2.5 and 4 units the filter's input impedance is
* high enough that a larger coupling gains more in the divider than the
* tank loses. The bottom plate faces the tank.
xcouple_p n1 INP cap_cmim w=25.8u l=25.8u
xcouple_n n3 INN cap_cmim w=25.8u l=25.8u
* 20 kohm, so that the bias shunts the tank less. The node settles in 20 ns.
xbias_1 n1 VCM VSS rppd w=1u l=76u b=0
xbias_3 n3 VCM VSS rppd w=1u l=76u b=0

* stage 1, 2.55 GHz: 2.5 units, two in series and a parallel pair
* A higher stage-1 impedance loads the tank less, which is where most of the
* swing was lost. 2.5 units keep the smallest bit at the kit's smallest MIM.
xr1_1a n1 s1_1 VSS rppd w=2u l=1.5u b=0
xr1_1b s1_1 t1_1 VSS rppd w=2u l=1.5u b=0
xr1_1c t1_1 m1 VSS rppd w=2u l=1.5u b=0
xr1_1d t1_1 m1 VSS rppd w=2u l=1.5u b=0
xr1_2a VCM s1_2 VSS rppd w=2u l=1.5u b=0
xr1_2b s1_2 t1_2 VSS rppd w=2u l=1.5u b=0
xr1_2c t1_2 m2 VSS rppd w=2u l=1.5u b=0
xr1_2d t1_2 m2 VSS rppd w=2u l=1.5u b=0
xr1_3a n3 s1_3 VSS rppd w=2u l=1.5u b=0
xr1_3b s1_3 t1_3 VSS rppd w=2u l=1.5u b=0
xr1_3c t1_3 m3 VSS rppd w=2u l=1.5u b=0
xr1_3d t1_3 m3 VSS rppd w=2u l=1.5u b=0
xr1_4a VCM s1_4 VSS rppd w=2u l=1.5u b=0
xr1_4b s1_4 t1_4 VSS rppd w=2u l=1.5u b=0
xr1_4c t1_4 m4 VSS rppd w=2u l=1.5u b=0
xr1_4d t1_4 m4 VSS rppd w=2u l=1.5u b=0
xc1_1 VCM m1 G0 G1 G2 G3 GB0 GB1 GB2 GB3 VKEEP VSS lo_tcap_ppf1
xc1_2 n1 m2 G0 G1 G2 G3 GB0 GB1 GB2 GB3 VKEEP VSS lo_tcap_ppf1
xc1_3 VCM m3 G0 G1 G2 G3 GB0 GB1 GB2 GB3 VKEEP VSS lo_tcap_ppf1
xc1_4 n3 m4 G0 G1 G2 G3 GB0 GB1 GB2 GB3 VKEEP VSS lo_tcap_ppf1

* stage 2, 2.95 GHz: four units in series, 1.6 times stage 1
xr2_1a m1 s2_1 VSS rppd w=2u l=1.5u b=0
xr2_1b s2_1 t2_1 VSS rppd w=2u l=1.5u b=0
xr2_1c t2_1 u2_1 VSS rppd w=2u l=1.5u b=0
xr2_1d u2_1 o1 VSS rppd w=2u l=1.5u b=0
xr2_2a m2 s2_2 VSS rppd w=2u l=1.5u b=0
xr2_2b s2_2 t2_2 VSS rppd w=2u l=1.5u b=0
xr2_2c t2_2 u2_2 VSS rppd w=2u l=1.5u b=0
xr2_2d u2_2 o2 VSS rppd w=2u l=1.5u b=0
xr2_3a m3 s2_3 VSS rppd w=2u l=1.5u b=0
xr2_3b s2_3 t2_3 VSS rppd w=2u l=1.5u b=0
xr2_3c t2_3 u2_3 VSS rppd w=2u l=1.5u b=0
xr2_3d u2_3 o3 VSS rppd w=2u l=1.5u b=0
xr2_4a m4 s2_4 VSS rppd w=2u l=1.5u b=0
xr2_4b s2_4 t2_4 VSS rppd w=2u l=1.5u b=0
xr2_4c t2_4 u2_4 VSS rppd w=2u l=1.5u b=0
xr2_4d u2_4 o4 VSS rppd w=2u l=1.5u b=0
xc2_1 m4 o1 G0 G1 G2 G3 GB0 GB1 GB2 GB3 VKEEP VSS lo_tcap_ppf2
xc2_2 m1 o2 G0 G1 G2 G3 GB0 GB1 GB2 GB3 VKEEP VSS lo_tcap_ppf2
xc2_3 m2 o3 G0 G1 G2 G3 GB0 GB1 GB2 GB3 VKEEP VSS lo_tcap_ppf2
xc2_4 m3 o4 G0 G1 G2 G3 GB0 GB1 GB2 GB3 VKEEP VSS lo_tcap_ppf2

* output coupling, 700 fF, the mixer sets its own base bias
* Branch o4 lags o1 by 90 degrees in this rotation, so it leaves as OUT2.
xcc_1 o1 OUT1 cap_cmim w=21.6u l=21.6u
xcc_2 o4 OUT2 cap_cmim w=21.6u l=21.6u
xcc_3 o3 OUT3 cap_cmim w=21.6u l=21.6u
xcc_4 o2 OUT4 cap_cmim w=21.6u l=21.6u
.ends lo_ppf
