* pawoctetlo: octet-phase LO generator, top level
.subckt pawoctetlo VDD VSS LOP LON IBIAS TRIM0 TRIM1 TRIM2 TRIM3 RREP
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7

* drawn array: shifter, both filters, trim bank, replica, Cc
xarray VSS VDD LOP LON VB HPP HPN LPP LPN AP AN BP BN TRIM0 TRIM1 TRIM2 TRIM3 RREP
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 lo_array

* buffers: A from the high-pass path, B from the low-pass path
xbuffer_a VDD VSS HPP HPN AP AN NB_A NBX_A lo_buffer
xbuffer_b VDD VSS LPP LPN BP BN NB_B NBX_B lo_buffer

xbias VDD VSS IBIAS NB_A NB_B NBX_A NBX_B VB lo_bias

* wiring between the array and the schematic blocks, estimated until drawn
cwire_hpp HPP VSS 5f
cwire_hpn HPN VSS 5f
cwire_lpp LPP VSS 5f
cwire_lpn LPN VSS 5f
cwire_ap AP VSS 8f
cwire_an AN VSS 8f
cwire_bp BP VSS 8f
cwire_bn BN VSS 8f
.ends pawoctetlo
