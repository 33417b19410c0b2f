* LO source: 50 ohm a side, AC-coupled, open-circuit amplitude amp (pk diff)
.subckt lo_source LOP LON VSS amp=0.4 flo=2.75e9 acmag=1
vp sp VSS dc 0 ac {acmag/2} sin(0 {amp/2} {flo})
vn sn VSS dc 0 ac {acmag/2} 180 sin(0 {-amp/2} {flo})
rp sp cp 50
rn sn cn 50
cp cp LOP 20p
cn cn LON 20p
.ends lo_source
