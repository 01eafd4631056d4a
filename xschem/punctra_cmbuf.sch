v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -700 -500 0 0 {name=p1 lab=vcm}
C {devices/ipin.sym} -700 -470 0 0 {name=p2 lab=fb}
C {devices/iopin.sym} -700 -440 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -700 -410 0 0 {name=p4 lab=bias}
C {devices/ipin.sym} -700 -380 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -700 -350 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -700 -320 0 0 {name=p7 lab=vss}
T {Bias and tail} 0 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPB l=1u w=8u ng=2 model=sg13_lv_pmos spiceprefix=X
ad=1.52p as=2.72p pd=8.76u ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {unit bias diode, 10 uA from ibias through the switch, long L for mirror accuracy} 90 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPT0 l=1u w=8u ng=2 model=sg13_lv_pmos spiceprefix=X
ad=1.52p as=2.72p pd=8.76u ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l7 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {tail, two bias units for 20 uA} 490 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPT1 l=1u w=8u ng=2 model=sg13_lv_pmos spiceprefix=X
ad=1.52p as=2.72p pd=8.76u ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l11 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {second tail unit} 890 -320 0 0 0.25 0.25 {}
T {Input pair in its own n-well} 400 -190 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP1 l=0.5u w=20u ng=4 model=sg13_lv_pmos spiceprefix=X
ad=3.8p as=5.3p pd=21.52u ps=32.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l14 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l15 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l16 sig_type=std_logic lab=tail}
T {moderate inversion, VSG 0.49 V at ss -40 C leaves the tail 0.32 V} 490 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP2 l=0.5u w=20u ng=4 model=sg13_lv_pmos spiceprefix=X
ad=3.8p as=5.3p pd=21.52u ps=32.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l18 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l19 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l20 sig_type=std_logic lab=tail}
T {same as MP1, fb is the inverting input} 890 -120 0 0 0.25 0.25 {}
T {Mirror load} 400 10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN3 l=1u w=4u ng=2 model=sg13_lv_nmos spiceprefix=X
ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 420 70 0 1 {name=l21 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 420 130 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 100 0 0 {name=l23 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 420 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {L of 1 um for low offset, small W keeps the mirror pole high} 490 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN4 l=1u w=4u ng=2 model=sg13_lv_nmos spiceprefix=X
ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 820 70 0 1 {name=l25 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 820 130 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 100 0 0 {name=l27 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 820 100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {same as MN3} 890 80 0 0 0.25 0.25 {}
T {Reference at VDD/4} -400 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} -400 -300 0 0 {name=R1A model=rppd w=0.5u l=73u b=0 body=vss spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} -400 -330 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -400 -270 0 1 {name=l30 sig_type=std_logic lab=r1_mid}
C {sg13g2_pr/rppd.sym} -250 -300 0 0 {name=R1B model=rppd w=0.5u l=73u b=0 body=vss spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} -250 -330 0 1 {name=l31 sig_type=std_logic lab=r1_mid}
C {devices/lab_pin.sym} -250 -270 0 1 {name=l32 sig_type=std_logic lab=r1}
T {equal 75 kOhm resistors, about 4 uA, each drawn as two 73 um units at mirrored places of one array and listed unit by unit for LVS} -400 230 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -400 -150 0 0 {name=R2A model=rppd w=0.5u l=73u b=0 body=vss spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} -400 -180 0 1 {name=l33 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} -400 -120 0 1 {name=l34 sig_type=std_logic lab=r2_mid}
C {sg13g2_pr/rppd.sym} -250 -150 0 0 {name=R2B model=rppd w=0.5u l=73u b=0 body=vss spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} -250 -180 0 1 {name=l35 sig_type=std_logic lab=r2_mid}
C {devices/lab_pin.sym} -250 -120 0 1 {name=l36 sig_type=std_logic lab=r2}
C {sg13g2_pr/rppd.sym} -400 0 0 0 {name=R3A model=rppd w=0.5u l=73u b=0 body=vss spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} -400 -30 0 1 {name=l37 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} -400 30 0 1 {name=l38 sig_type=std_logic lab=r3_mid}
C {sg13g2_pr/rppd.sym} -250 0 0 0 {name=R3B model=rppd w=0.5u l=73u b=0 body=vss spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} -250 -30 0 1 {name=l39 sig_type=std_logic lab=r3_mid}
C {devices/lab_pin.sym} -250 30 0 1 {name=l40 sig_type=std_logic lab=ref}
C {sg13g2_pr/rppd.sym} -400 150 0 0 {name=R4A model=rppd w=0.5u l=73u b=0 body=vss spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} -400 120 0 1 {name=l41 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -400 180 0 1 {name=l42 sig_type=std_logic lab=r4_mid}
C {sg13g2_pr/rppd.sym} -250 150 0 0 {name=R4B model=rppd w=0.5u l=73u b=0 body=vss spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} -250 120 0 1 {name=l43 sig_type=std_logic lab=r4_mid}
C {devices/lab_pin.sym} -250 180 0 1 {name=l44 sig_type=std_logic lab=foot}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=MNFOOT l=0.13u w=8u ng=4 model=sg13_lv_nmos spiceprefix=X
ad=1.52p as=2.12p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -380 270 0 1 {name=l45 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} -380 330 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -420 300 0 0 {name=l47 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -380 300 0 1 {name=l48 sig_type=std_logic lab=vss}
T {opens the divider in standby. About 100 Ohm at ss -40 C 1.08 V: the divider's 1.08 V / (4 x 82.6 kOhm) = 3.3 uA puts 0.33 mV on it, and ref rises by three quarters of that, 0.25 mV. Minimum L leaks least at ff 105 C (about 34 nA)} -310 280 0 0 0.25 0.25 {}
T {Enable} 1200 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MNSW l=0.13u w=8u ng=4 model=sg13_lv_nmos spiceprefix=X
ad=1.52p as=2.12p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l49 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l50 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l51 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l52 sig_type=std_logic lab=vss}
T {bias switch, NMOS half. The pin sits near 0.5 V at ss -40 C 1.08 V, where the PMOS half hardly conducts and 8 um drop 37 mV at 10 uA. Wider leaks more into the pin in standby (about 34 nA at ff 105 C, minimum L leaks least)} 1290 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=MPSW l=0.3u w=4u ng=2 model=sg13_lv_pmos spiceprefix=X
ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l53 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l54 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l55 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {PMOS half, halves the drop at high supply and at sf. L of 0.3 um leaks 7 times less than minimum L at ff 105 C} 1290 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPUP l=0.13u w=0.3u ng=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l58 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l59 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {pulls the internal line to vdd in standby. Minimum, because it only holds the line against the switch's leakage, and off it leaks about 2 nA into the 10 uA at ff 105 C} 1290 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 150 0 0 {name=MPINV l=0.13u w=0.3u ng=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l62 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l63 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {inverter for the PMOS half, minimum, static} 1290 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MNINV l=0.13u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l65 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l67 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l68 sig_type=std_logic lab=vss}
T {minimum, leaks about 1 nA at ff 105 C in standby} 1290 230 0 0 0.25 0.25 {}
