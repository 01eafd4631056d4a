* Receive coil: two halves with series resistance and capacitance to ground,
* centre tap on vcm. a1, a2, a3 are differential peak amplitudes of three tones.
.subckt punctra_coil p n ct a1=0 f1=4meg ph1=0 a2=0 f2=4meg ph2=0 a3=0 f3=4meg ph3=0 rcoil=30 ccoil=10p
vp1 xp1 ct dc 0 sin(0 {a1/2} {f1} 0 0 {ph1})
vp2 xp2 xp1 dc 0 sin(0 {a2/2} {f2} 0 0 {ph2})
vp3 xp3 xp2 dc 0 sin(0 {a3/2} {f3} 0 0 {ph3})
rp xp3 p {rcoil/2}
cp p 0 {ccoil}
vn1 ct xn1 dc 0 sin(0 {a1/2} {f1} 0 0 {ph1})
vn2 xn1 xn2 dc 0 sin(0 {a2/2} {f2} 0 0 {ph2})
vn3 xn2 xn3 dc 0 sin(0 {a3/2} {f3} 0 0 {ph3})
rn xn3 n {rcoil/2}
cn n 0 {ccoil}
.ends

* One filter leg as the centre tap sees it: the trim array's leg in rppd into
* one 60 pF capacitor of sixteen 50 um cap_cmim units, bottom plates on ground
.subckt punctra_leg in length=133u
xleg in plate 0 rppd w=1u l={length} b=0
xunit1 plate 0 cap_cmim w=50u l=50u
xunit2 plate 0 cap_cmim w=50u l=50u
xunit3 plate 0 cap_cmim w=50u l=50u
xunit4 plate 0 cap_cmim w=50u l=50u
xunit5 plate 0 cap_cmim w=50u l=50u
xunit6 plate 0 cap_cmim w=50u l=50u
xunit7 plate 0 cap_cmim w=50u l=50u
xunit8 plate 0 cap_cmim w=50u l=50u
xunit9 plate 0 cap_cmim w=50u l=50u
xunit10 plate 0 cap_cmim w=50u l=50u
xunit11 plate 0 cap_cmim w=50u l=50u
xunit12 plate 0 cap_cmim w=50u l=50u
xunit13 plate 0 cap_cmim w=50u l=50u
xunit14 plate 0 cap_cmim w=50u l=50u
xunit15 plate 0 cap_cmim w=50u l=50u
xunit16 plate 0 cap_cmim w=50u l=50u
.ends
