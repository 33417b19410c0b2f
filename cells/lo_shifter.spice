* lo_shifter: 45 degree two-path shifter, CR high-pass and RC low-pass
.subckt lo_shifter VSS LOP LON VB VCM HPP HPN LPP LPN G0 G1 G2 G3 GB0 GB1 GB2 GB3 VKEEP

* LO pins held at VCM
* VCM sits near VDD/4, so the high-pass trim switches on the pin side see full
* gate drive. Each 5 kohm bias resistor is 100 times the 50 ohm source.
xbias_lop LOP VCM VSS rppd w=1u l=19u b=0
xbias_lon LON VCM VSS rppd w=1u l=19u b=0

* high-pass branch, return to VB
xhp_p HPP LOP G0 G1 G2 G3 GB0 GB1 GB2 GB3 VKEEP VSS lo_tcap_hp
xhp_n HPN LON G0 G1 G2 G3 GB0 GB1 GB2 GB3 VKEEP VSS lo_tcap_hp
* 152 ohm, one unit beside two in series, so that C_HP is 8.5 times Cin
xrhp_p1 HPP rhp_p VSS rppd w=2u l=1.5u b=0
xrhp_p2 rhp_p VB VSS rppd w=2u l=1.5u b=0
xrhp_p3 HPP VB VSS rppd w=2u l=1.5u b=0
xrhp_n1 HPN rhp_n VSS rppd w=2u l=1.5u b=0
xrhp_n2 rhp_n VB VSS rppd w=2u l=1.5u b=0
xrhp_n3 HPN VB VSS rppd w=2u l=1.5u b=0

* low-pass branch
* The blocking capacitor lets the pins sit at VCM while the buffer gate stays
* at VB. In series with the shunt capacitance it scales the LP gain without
* turning its phase. At 2.0 pF (5.5 times the shunt with Cin) it takes 0.55 dB
* from the LP gate, so that the two gates match at 2.5 GHz, where the HP branch
* loses most to Cin. Its bottom plate faces the pin.
xblock_p LBP LOP cap_cmim w=36.8u l=36.8u
xblock_n LBN LON cap_cmim w=36.8u l=36.8u

* 76 ohm, three units, so that the shunt MIM outweighs Cin and the two
* branches follow the capacitor corner alike
xrlp_p1 LBP LPP VSS rppd w=2u l=1.5u b=0
xrlp_p2 LBP LPP VSS rppd w=2u l=1.5u b=0
xrlp_p3 LBP LPP VSS rppd w=2u l=1.5u b=0
xrlp_n1 LBN LPN VSS rppd w=2u l=1.5u b=0
xrlp_n2 LBN LPN VSS rppd w=2u l=1.5u b=0
xrlp_n3 LBN LPN VSS rppd w=2u l=1.5u b=0
xlp_p LPP G0 G1 G2 G3 GB0 GB1 GB2 GB3 VKEEP VSS lo_tcap_lp
xlp_n LPN G0 G1 G2 G3 GB0 GB1 GB2 GB3 VKEEP VSS lo_tcap_lp

* low-pass gate bias, 20 kohm against 76 ohm
xbias_lpp LPP VB VSS rppd w=1u l=76u b=0
xbias_lpn LPN VB VSS rppd w=1u l=76u b=0
.ends lo_shifter
