* replica_track: replica string against every section's resistance, -40 to 125 C
.param vb=0.7

* array with the replica and the high-pass return in place
xarray 0 vdd lop lon vb hpp hpn lpp lpn 0 0 0 0 0 0 0 0 rrep
+ out0 out1 out2 out3 out4 out5 out6 out7 lo_array
vdd vdd 0 {vdd}
vvb vb 0 {vb}
irep 0 rrep 100u
ihp 0 hpp 100u

* The low-pass and filter strings have no DC path in the array, so copies of
* them built from the same unit are measured here.
xlp_1 lp_a lp_b 0 rppd w=2u l=1.5u b=0
xlp_2 lp_a lp_b 0 rppd w=2u l=1.5u b=0
ilp 0 lp_a 100u
vlp lp_b 0 0
xs1_1 s1_a s1_b 0 rppd w=2u l=1.5u b=0
xs1_2 s1_b s1_c 0 rppd w=2u l=1.5u b=0
is1 0 s1_a 100u
vs1 s1_c 0 0
xs2_1 s2_a s2_b 0 rppd w=2u l=1.5u b=0
xs2_2 s2_b s2_c 0 rppd w=2u l=1.5u b=0
xs2_3 s2_c s2_d 0 rppd w=2u l=1.5u b=0
is2 0 s2_a 100u
vs2 s2_d 0 0

.control
let worst = 0
foreach t -40 27 125
  option temp=$t
  op
  let unit = v(rrep)/100u/8
  let errors = vector(4)
  let errors[0] = (v(hpp)-v(vb))/100u/unit - 1
  let errors[1] = v(lp_a)/100u*2/unit - 1
  let errors[2] = v(s1_a)/100u/2/unit - 1
  let errors[3] = v(s2_a)/100u/3/unit - 1
  let largest = 100*vecmax(abs(errors))
  if largest > worst
    let worst = largest
  end
  destroy all
end
echo "track_err_pct = $&worst"
.endc
.end
