* lo_shifter: 45 degree two-path shifter, CR high-pass and RC low-pass
.subckt lo_shifter VSS LOP LON VB VCM HPP HPN LPP LPN G0 G1 G2 G3 GB0 GB1 GB2 GB3

* LO pins held at VCM
* VCM sits near VDD/4, so the high-pass trim switches on the pin side see full
* gate drive. Each 5 kohm bias resistor is 100 times the 50 ohm source.
xbias_lop LOP VCM VSS rppd w=1u l=19u b=0
xbias_lon LON VCM VSS rppd w=1u l=19u b=0

* high-pass branch, return to VB
xhp_p HPP LOP G0 G1 G2 G3 GB0 GB1 GB2 GB3 VCM VSS lo_tcap_hp
xhp_n HPN LON G0 G1 G2 G3 GB0 GB1 GB2 GB3 VCM VSS lo_tcap_hp
xrhp_p HPP VB VSS rppd w=2u l=1.5u b=0
xrhp_n HPN VB VSS rppd w=2u l=1.5u b=0

* low-pass branch
* The 1.5 pF blocking capacitor lets the pins sit at VCM while the buffer gate
* stays at VB. It is ten times the shunt capacitance, so it costs 1.3 dB, about
* what the high-pass branch loses to Cin.
xblock_p LOP LBP cap_cmim w=31.57u l=31.57u
xblock_n LON LBN cap_cmim w=31.57u l=31.57u
xrlp_p1 LBP LPP VSS rppd w=2u l=1.5u b=0
xrlp_p2 LBP LPP VSS rppd w=2u l=1.5u b=0
xrlp_n1 LBN LPN VSS rppd w=2u l=1.5u b=0
xrlp_n2 LBN LPN VSS rppd w=2u l=1.5u b=0
xlp_p LPP G0 G1 G2 G3 GB0 GB1 GB2 GB3 VCM VSS lo_tcap_lp
xlp_n LPN G0 G1 G2 G3 GB0 GB1 GB2 GB3 VCM VSS lo_tcap_lp

* low-pass gate bias, 20 kohm against 114 ohm
xbias_lpp LPP VB VSS rppd w=1u l=76u b=0
xbias_lpn LPN VB VSS rppd w=1u l=76u b=0

* wiring, estimated
cwire_lbp LBP VSS 2f
cwire_lbn LBN VSS 2f
.ends lo_shifter
