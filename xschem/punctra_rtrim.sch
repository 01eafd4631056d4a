v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim array: Rleg = R0 + code x Ru per leg, code 0 the lowest R} 0 -700 0 0 0.4 0.4 {}
T {The switched bits sit at the input end, so the bypass switches load the leg far from a and b} 0 -650 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -640 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -610 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -580 0 0 {name=p3 lab=a}
C {devices/iopin.sym} -400 -550 0 0 {name=p4 lab=b}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=trim4}
C {devices/ipin.sym} -400 -490 0 0 {name=p6 lab=trim3}
C {devices/ipin.sym} -400 -460 0 0 {name=p7 lab=trim2}
C {devices/ipin.sym} -400 -430 0 0 {name=p8 lab=trim1}
C {devices/ipin.sym} -400 -400 0 0 {name=p9 lab=trim0}
C {devices/iopin.sym} -400 -370 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 -340 0 0 {name=p11 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RPB0_0 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l2 sig_type=std_logic lab=p1}
T {bit 0: 1 x Ru, Ru = 644 ohm} 40 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MBP0 l=0.13u w=24u ng=12 model=sg13_lv_nmos spiceprefix=X
ad=4.56p as=5.16p pd=28.56u ps=33.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 70 0 1 {name=l3 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 130 0 1 {name=l4 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=bypass0}
C {devices/lab_pin.sym} 20 100 0 1 {name=l6 sig_type=std_logic lab=vss}
T {under Ru/3 at slow corners, so every step is positive} 60 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 250 -400 0 0 {name=RPB1_0 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 250 -430 0 1 {name=l7 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 250 -370 0 1 {name=l8 sig_type=std_logic lab=p1_1}
T {bit 1: 2 x Ru, Ru = 644 ohm} 290 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 300 -400 0 0 {name=RPB1_1 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 300 -430 0 1 {name=l9 sig_type=std_logic lab=p1_1}
C {devices/lab_pin.sym} 300 -370 0 1 {name=l10 sig_type=std_logic lab=p2}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=MBP1 l=0.13u w=24u ng=12 model=sg13_lv_nmos spiceprefix=X
ad=4.56p as=5.16p pd=28.56u ps=33.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
T {24 um like bit 0, bypass under Ru/3} 310 80 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 270 70 0 1 {name=l11 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 270 130 0 1 {name=l12 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 230 100 0 0 {name=l13 sig_type=std_logic lab=bypass1}
C {devices/lab_pin.sym} 270 100 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 500 -400 0 0 {name=RPB2_0 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 500 -430 0 1 {name=l15 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l16 sig_type=std_logic lab=p2_1}
T {bit 2: 4 x Ru, Ru = 644 ohm} 540 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 550 -400 0 0 {name=RPB2_1 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 550 -430 0 1 {name=l17 sig_type=std_logic lab=p2_1}
C {devices/lab_pin.sym} 550 -370 0 1 {name=l18 sig_type=std_logic lab=p2_2}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=RPB2_2 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l19 sig_type=std_logic lab=p2_2}
C {devices/lab_pin.sym} 600 -370 0 1 {name=l20 sig_type=std_logic lab=p2_3}
C {sg13g2_pr/rppd.sym} 650 -400 0 0 {name=RPB2_3 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 650 -430 0 1 {name=l21 sig_type=std_logic lab=p2_3}
C {devices/lab_pin.sym} 650 -370 0 1 {name=l22 sig_type=std_logic lab=p3}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MBP2 l=0.13u w=24u ng=12 model=sg13_lv_nmos spiceprefix=X
ad=4.56p as=5.16p pd=28.56u ps=33.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
T {24 um like bit 0, bypass under Ru/3} 560 80 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 520 70 0 1 {name=l23 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 520 130 0 1 {name=l24 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 480 100 0 0 {name=l25 sig_type=std_logic lab=bypass2}
C {devices/lab_pin.sym} 520 100 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 750 -400 0 0 {name=RPB3_0 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 750 -430 0 1 {name=l27 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 750 -370 0 1 {name=l28 sig_type=std_logic lab=p3_1}
T {bit 3: 8 x Ru, Ru = 644 ohm} 790 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 800 -400 0 0 {name=RPB3_1 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 800 -430 0 1 {name=l29 sig_type=std_logic lab=p3_1}
C {devices/lab_pin.sym} 800 -370 0 1 {name=l30 sig_type=std_logic lab=p3_2}
C {sg13g2_pr/rppd.sym} 850 -400 0 0 {name=RPB3_2 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 850 -430 0 1 {name=l31 sig_type=std_logic lab=p3_2}
C {devices/lab_pin.sym} 850 -370 0 1 {name=l32 sig_type=std_logic lab=p3_3}
C {sg13g2_pr/rppd.sym} 900 -400 0 0 {name=RPB3_3 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 900 -430 0 1 {name=l33 sig_type=std_logic lab=p3_3}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l34 sig_type=std_logic lab=p3_4}
C {sg13g2_pr/rppd.sym} 750 -320 0 0 {name=RPB3_4 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 750 -350 0 1 {name=l35 sig_type=std_logic lab=p3_4}
C {devices/lab_pin.sym} 750 -290 0 1 {name=l36 sig_type=std_logic lab=p3_5}
C {sg13g2_pr/rppd.sym} 800 -320 0 0 {name=RPB3_5 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 800 -350 0 1 {name=l37 sig_type=std_logic lab=p3_5}
C {devices/lab_pin.sym} 800 -290 0 1 {name=l38 sig_type=std_logic lab=p3_6}
C {sg13g2_pr/rppd.sym} 850 -320 0 0 {name=RPB3_6 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 850 -350 0 1 {name=l39 sig_type=std_logic lab=p3_6}
C {devices/lab_pin.sym} 850 -290 0 1 {name=l40 sig_type=std_logic lab=p3_7}
C {sg13g2_pr/rppd.sym} 900 -320 0 0 {name=RPB3_7 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 900 -350 0 1 {name=l41 sig_type=std_logic lab=p3_7}
C {devices/lab_pin.sym} 900 -290 0 1 {name=l42 sig_type=std_logic lab=p4}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 100 0 0 {name=MBP3 l=0.13u w=24u ng=12 model=sg13_lv_nmos spiceprefix=X
ad=4.56p as=5.16p pd=28.56u ps=33.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
T {24 um like bit 0, bypass under Ru/3} 810 80 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 770 70 0 1 {name=l43 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 770 130 0 1 {name=l44 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 730 100 0 0 {name=l45 sig_type=std_logic lab=bypass3}
C {devices/lab_pin.sym} 770 100 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1000 -400 0 0 {name=RPB4_0 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1000 -430 0 1 {name=l47 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l48 sig_type=std_logic lab=p4_1}
T {bit 4: 16 x Ru, Ru = 644 ohm} 1040 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1050 -400 0 0 {name=RPB4_1 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1050 -430 0 1 {name=l49 sig_type=std_logic lab=p4_1}
C {devices/lab_pin.sym} 1050 -370 0 1 {name=l50 sig_type=std_logic lab=p4_2}
C {sg13g2_pr/rppd.sym} 1100 -400 0 0 {name=RPB4_2 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1100 -430 0 1 {name=l51 sig_type=std_logic lab=p4_2}
C {devices/lab_pin.sym} 1100 -370 0 1 {name=l52 sig_type=std_logic lab=p4_3}
C {sg13g2_pr/rppd.sym} 1150 -400 0 0 {name=RPB4_3 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1150 -430 0 1 {name=l53 sig_type=std_logic lab=p4_3}
C {devices/lab_pin.sym} 1150 -370 0 1 {name=l54 sig_type=std_logic lab=p4_4}
C {sg13g2_pr/rppd.sym} 1000 -320 0 0 {name=RPB4_4 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1000 -350 0 1 {name=l55 sig_type=std_logic lab=p4_4}
C {devices/lab_pin.sym} 1000 -290 0 1 {name=l56 sig_type=std_logic lab=p4_5}
C {sg13g2_pr/rppd.sym} 1050 -320 0 0 {name=RPB4_5 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1050 -350 0 1 {name=l57 sig_type=std_logic lab=p4_5}
C {devices/lab_pin.sym} 1050 -290 0 1 {name=l58 sig_type=std_logic lab=p4_6}
C {sg13g2_pr/rppd.sym} 1100 -320 0 0 {name=RPB4_6 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1100 -350 0 1 {name=l59 sig_type=std_logic lab=p4_6}
C {devices/lab_pin.sym} 1100 -290 0 1 {name=l60 sig_type=std_logic lab=p4_7}
C {sg13g2_pr/rppd.sym} 1150 -320 0 0 {name=RPB4_7 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1150 -350 0 1 {name=l61 sig_type=std_logic lab=p4_7}
C {devices/lab_pin.sym} 1150 -290 0 1 {name=l62 sig_type=std_logic lab=p4_8}
C {sg13g2_pr/rppd.sym} 1000 -240 0 0 {name=RPB4_8 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1000 -270 0 1 {name=l63 sig_type=std_logic lab=p4_8}
C {devices/lab_pin.sym} 1000 -210 0 1 {name=l64 sig_type=std_logic lab=p4_9}
C {sg13g2_pr/rppd.sym} 1050 -240 0 0 {name=RPB4_9 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1050 -270 0 1 {name=l65 sig_type=std_logic lab=p4_9}
C {devices/lab_pin.sym} 1050 -210 0 1 {name=l66 sig_type=std_logic lab=p4_10}
C {sg13g2_pr/rppd.sym} 1100 -240 0 0 {name=RPB4_10 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l67 sig_type=std_logic lab=p4_10}
C {devices/lab_pin.sym} 1100 -210 0 1 {name=l68 sig_type=std_logic lab=p4_11}
C {sg13g2_pr/rppd.sym} 1150 -240 0 0 {name=RPB4_11 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1150 -270 0 1 {name=l69 sig_type=std_logic lab=p4_11}
C {devices/lab_pin.sym} 1150 -210 0 1 {name=l70 sig_type=std_logic lab=p4_12}
C {sg13g2_pr/rppd.sym} 1000 -160 0 0 {name=RPB4_12 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1000 -190 0 1 {name=l71 sig_type=std_logic lab=p4_12}
C {devices/lab_pin.sym} 1000 -130 0 1 {name=l72 sig_type=std_logic lab=p4_13}
C {sg13g2_pr/rppd.sym} 1050 -160 0 0 {name=RPB4_13 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1050 -190 0 1 {name=l73 sig_type=std_logic lab=p4_13}
C {devices/lab_pin.sym} 1050 -130 0 1 {name=l74 sig_type=std_logic lab=p4_14}
C {sg13g2_pr/rppd.sym} 1100 -160 0 0 {name=RPB4_14 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1100 -190 0 1 {name=l75 sig_type=std_logic lab=p4_14}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l76 sig_type=std_logic lab=p4_15}
C {sg13g2_pr/rppd.sym} 1150 -160 0 0 {name=RPB4_15 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1150 -190 0 1 {name=l77 sig_type=std_logic lab=p4_15}
C {devices/lab_pin.sym} 1150 -130 0 1 {name=l78 sig_type=std_logic lab=p5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MBP4 l=0.13u w=24u ng=12 model=sg13_lv_nmos spiceprefix=X
ad=4.56p as=5.16p pd=28.56u ps=33.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
T {24 um like bit 0, bypass under Ru/3} 1060 80 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l79 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l80 sig_type=std_logic lab=p5}
C {devices/lab_pin.sym} 980 100 0 0 {name=l81 sig_type=std_logic lab=bypass4}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 350 0 0 {name=RPF_0 w=1e-6 l=20.00e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 0 320 0 1 {name=l83 sig_type=std_logic lab=p5}
C {devices/lab_pin.sym} 0 380 0 1 {name=l84 sig_type=std_logic lab=pf1}
T {R0 in five segments, with the bypass switches of code 0 adding the rest} 40 340 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 350 0 0 {name=RPF_1 w=1e-6 l=20.00e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 100 320 0 1 {name=l85 sig_type=std_logic lab=pf1}
C {devices/lab_pin.sym} 100 380 0 1 {name=l86 sig_type=std_logic lab=pf2}
C {sg13g2_pr/rppd.sym} 200 350 0 0 {name=RPF_2 w=1e-6 l=20.00e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 200 320 0 1 {name=l87 sig_type=std_logic lab=pf2}
C {devices/lab_pin.sym} 200 380 0 1 {name=l88 sig_type=std_logic lab=pf3}
C {sg13g2_pr/rppd.sym} 300 350 0 0 {name=RPF_3 w=1e-6 l=20.00e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 300 320 0 1 {name=l89 sig_type=std_logic lab=pf3}
C {devices/lab_pin.sym} 300 380 0 1 {name=l90 sig_type=std_logic lab=pf4}
C {sg13g2_pr/rppd.sym} 400 350 0 0 {name=RPF_4 w=1e-6 l=20.00e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 400 320 0 1 {name=l91 sig_type=std_logic lab=pf4}
C {devices/lab_pin.sym} 400 380 0 1 {name=l92 sig_type=std_logic lab=a}
C {sg13g2_pr/rppd.sym} 1600 -400 0 0 {name=RNB0_0 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1600 -430 0 1 {name=l93 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1600 -370 0 1 {name=l94 sig_type=std_logic lab=n1}
T {bit 0: 1 x Ru, Ru = 644 ohm} 1640 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MBN0 l=0.13u w=24u ng=12 model=sg13_lv_nmos spiceprefix=X
ad=4.56p as=5.16p pd=28.56u ps=33.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l95 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l96 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l97 sig_type=std_logic lab=bypass0}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l98 sig_type=std_logic lab=vss}
T {under Ru/3 at slow corners, so every step is positive} 1660 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1850 -400 0 0 {name=RNB1_0 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1850 -430 0 1 {name=l99 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1850 -370 0 1 {name=l100 sig_type=std_logic lab=n1_1}
T {bit 1: 2 x Ru, Ru = 644 ohm} 1890 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 -400 0 0 {name=RNB1_1 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1900 -430 0 1 {name=l101 sig_type=std_logic lab=n1_1}
C {devices/lab_pin.sym} 1900 -370 0 1 {name=l102 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 100 0 0 {name=MBN1 l=0.13u w=24u ng=12 model=sg13_lv_nmos spiceprefix=X
ad=4.56p as=5.16p pd=28.56u ps=33.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
T {24 um like bit 0, bypass under Ru/3} 1910 80 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1870 70 0 1 {name=l103 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1870 130 0 1 {name=l104 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1830 100 0 0 {name=l105 sig_type=std_logic lab=bypass1}
C {devices/lab_pin.sym} 1870 100 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2100 -400 0 0 {name=RNB2_0 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2100 -430 0 1 {name=l107 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2100 -370 0 1 {name=l108 sig_type=std_logic lab=n2_1}
T {bit 2: 4 x Ru, Ru = 644 ohm} 2140 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2150 -400 0 0 {name=RNB2_1 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2150 -430 0 1 {name=l109 sig_type=std_logic lab=n2_1}
C {devices/lab_pin.sym} 2150 -370 0 1 {name=l110 sig_type=std_logic lab=n2_2}
C {sg13g2_pr/rppd.sym} 2200 -400 0 0 {name=RNB2_2 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2200 -430 0 1 {name=l111 sig_type=std_logic lab=n2_2}
C {devices/lab_pin.sym} 2200 -370 0 1 {name=l112 sig_type=std_logic lab=n2_3}
C {sg13g2_pr/rppd.sym} 2250 -400 0 0 {name=RNB2_3 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2250 -430 0 1 {name=l113 sig_type=std_logic lab=n2_3}
C {devices/lab_pin.sym} 2250 -370 0 1 {name=l114 sig_type=std_logic lab=n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MBN2 l=0.13u w=24u ng=12 model=sg13_lv_nmos spiceprefix=X
ad=4.56p as=5.16p pd=28.56u ps=33.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
T {24 um like bit 0, bypass under Ru/3} 2160 80 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l115 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l116 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l117 sig_type=std_logic lab=bypass2}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2350 -400 0 0 {name=RNB3_0 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2350 -430 0 1 {name=l119 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2350 -370 0 1 {name=l120 sig_type=std_logic lab=n3_1}
T {bit 3: 8 x Ru, Ru = 644 ohm} 2390 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2400 -400 0 0 {name=RNB3_1 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2400 -430 0 1 {name=l121 sig_type=std_logic lab=n3_1}
C {devices/lab_pin.sym} 2400 -370 0 1 {name=l122 sig_type=std_logic lab=n3_2}
C {sg13g2_pr/rppd.sym} 2450 -400 0 0 {name=RNB3_2 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2450 -430 0 1 {name=l123 sig_type=std_logic lab=n3_2}
C {devices/lab_pin.sym} 2450 -370 0 1 {name=l124 sig_type=std_logic lab=n3_3}
C {sg13g2_pr/rppd.sym} 2500 -400 0 0 {name=RNB3_3 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2500 -430 0 1 {name=l125 sig_type=std_logic lab=n3_3}
C {devices/lab_pin.sym} 2500 -370 0 1 {name=l126 sig_type=std_logic lab=n3_4}
C {sg13g2_pr/rppd.sym} 2350 -320 0 0 {name=RNB3_4 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2350 -350 0 1 {name=l127 sig_type=std_logic lab=n3_4}
C {devices/lab_pin.sym} 2350 -290 0 1 {name=l128 sig_type=std_logic lab=n3_5}
C {sg13g2_pr/rppd.sym} 2400 -320 0 0 {name=RNB3_5 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2400 -350 0 1 {name=l129 sig_type=std_logic lab=n3_5}
C {devices/lab_pin.sym} 2400 -290 0 1 {name=l130 sig_type=std_logic lab=n3_6}
C {sg13g2_pr/rppd.sym} 2450 -320 0 0 {name=RNB3_6 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2450 -350 0 1 {name=l131 sig_type=std_logic lab=n3_6}
C {devices/lab_pin.sym} 2450 -290 0 1 {name=l132 sig_type=std_logic lab=n3_7}
C {sg13g2_pr/rppd.sym} 2500 -320 0 0 {name=RNB3_7 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2500 -350 0 1 {name=l133 sig_type=std_logic lab=n3_7}
C {devices/lab_pin.sym} 2500 -290 0 1 {name=l134 sig_type=std_logic lab=n4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 100 0 0 {name=MBN3 l=0.13u w=24u ng=12 model=sg13_lv_nmos spiceprefix=X
ad=4.56p as=5.16p pd=28.56u ps=33.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
T {24 um like bit 0, bypass under Ru/3} 2410 80 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 2370 70 0 1 {name=l135 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2370 130 0 1 {name=l136 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 2330 100 0 0 {name=l137 sig_type=std_logic lab=bypass3}
C {devices/lab_pin.sym} 2370 100 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2600 -400 0 0 {name=RNB4_0 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2600 -430 0 1 {name=l139 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 2600 -370 0 1 {name=l140 sig_type=std_logic lab=n4_1}
T {bit 4: 16 x Ru, Ru = 644 ohm} 2640 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2650 -400 0 0 {name=RNB4_1 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2650 -430 0 1 {name=l141 sig_type=std_logic lab=n4_1}
C {devices/lab_pin.sym} 2650 -370 0 1 {name=l142 sig_type=std_logic lab=n4_2}
C {sg13g2_pr/rppd.sym} 2700 -400 0 0 {name=RNB4_2 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2700 -430 0 1 {name=l143 sig_type=std_logic lab=n4_2}
C {devices/lab_pin.sym} 2700 -370 0 1 {name=l144 sig_type=std_logic lab=n4_3}
C {sg13g2_pr/rppd.sym} 2750 -400 0 0 {name=RNB4_3 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2750 -430 0 1 {name=l145 sig_type=std_logic lab=n4_3}
C {devices/lab_pin.sym} 2750 -370 0 1 {name=l146 sig_type=std_logic lab=n4_4}
C {sg13g2_pr/rppd.sym} 2600 -320 0 0 {name=RNB4_4 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2600 -350 0 1 {name=l147 sig_type=std_logic lab=n4_4}
C {devices/lab_pin.sym} 2600 -290 0 1 {name=l148 sig_type=std_logic lab=n4_5}
C {sg13g2_pr/rppd.sym} 2650 -320 0 0 {name=RNB4_5 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2650 -350 0 1 {name=l149 sig_type=std_logic lab=n4_5}
C {devices/lab_pin.sym} 2650 -290 0 1 {name=l150 sig_type=std_logic lab=n4_6}
C {sg13g2_pr/rppd.sym} 2700 -320 0 0 {name=RNB4_6 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2700 -350 0 1 {name=l151 sig_type=std_logic lab=n4_6}
C {devices/lab_pin.sym} 2700 -290 0 1 {name=l152 sig_type=std_logic lab=n4_7}
C {sg13g2_pr/rppd.sym} 2750 -320 0 0 {name=RNB4_7 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2750 -350 0 1 {name=l153 sig_type=std_logic lab=n4_7}
C {devices/lab_pin.sym} 2750 -290 0 1 {name=l154 sig_type=std_logic lab=n4_8}
C {sg13g2_pr/rppd.sym} 2600 -240 0 0 {name=RNB4_8 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2600 -270 0 1 {name=l155 sig_type=std_logic lab=n4_8}
C {devices/lab_pin.sym} 2600 -210 0 1 {name=l156 sig_type=std_logic lab=n4_9}
C {sg13g2_pr/rppd.sym} 2650 -240 0 0 {name=RNB4_9 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2650 -270 0 1 {name=l157 sig_type=std_logic lab=n4_9}
C {devices/lab_pin.sym} 2650 -210 0 1 {name=l158 sig_type=std_logic lab=n4_10}
C {sg13g2_pr/rppd.sym} 2700 -240 0 0 {name=RNB4_10 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2700 -270 0 1 {name=l159 sig_type=std_logic lab=n4_10}
C {devices/lab_pin.sym} 2700 -210 0 1 {name=l160 sig_type=std_logic lab=n4_11}
C {sg13g2_pr/rppd.sym} 2750 -240 0 0 {name=RNB4_11 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2750 -270 0 1 {name=l161 sig_type=std_logic lab=n4_11}
C {devices/lab_pin.sym} 2750 -210 0 1 {name=l162 sig_type=std_logic lab=n4_12}
C {sg13g2_pr/rppd.sym} 2600 -160 0 0 {name=RNB4_12 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2600 -190 0 1 {name=l163 sig_type=std_logic lab=n4_12}
C {devices/lab_pin.sym} 2600 -130 0 1 {name=l164 sig_type=std_logic lab=n4_13}
C {sg13g2_pr/rppd.sym} 2650 -160 0 0 {name=RNB4_13 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2650 -190 0 1 {name=l165 sig_type=std_logic lab=n4_13}
C {devices/lab_pin.sym} 2650 -130 0 1 {name=l166 sig_type=std_logic lab=n4_14}
C {sg13g2_pr/rppd.sym} 2700 -160 0 0 {name=RNB4_14 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2700 -190 0 1 {name=l167 sig_type=std_logic lab=n4_14}
C {devices/lab_pin.sym} 2700 -130 0 1 {name=l168 sig_type=std_logic lab=n4_15}
C {sg13g2_pr/rppd.sym} 2750 -160 0 0 {name=RNB4_15 w=1e-6 l=2.250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2750 -190 0 1 {name=l169 sig_type=std_logic lab=n4_15}
C {devices/lab_pin.sym} 2750 -130 0 1 {name=l170 sig_type=std_logic lab=n5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=MBN4 l=0.13u w=24u ng=12 model=sg13_lv_nmos spiceprefix=X
ad=4.56p as=5.16p pd=28.56u ps=33.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
T {24 um like bit 0, bypass under Ru/3} 2660 80 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 2620 70 0 1 {name=l171 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 2620 130 0 1 {name=l172 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l173 sig_type=std_logic lab=bypass4}
C {devices/lab_pin.sym} 2620 100 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1600 350 0 0 {name=RNF_0 w=1e-6 l=20.00e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1600 320 0 1 {name=l175 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1600 380 0 1 {name=l176 sig_type=std_logic lab=nf1}
T {R0 in five segments, with the bypass switches of code 0 adding the rest} 1640 340 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1700 350 0 0 {name=RNF_1 w=1e-6 l=20.00e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1700 320 0 1 {name=l177 sig_type=std_logic lab=nf1}
C {devices/lab_pin.sym} 1700 380 0 1 {name=l178 sig_type=std_logic lab=nf2}
C {sg13g2_pr/rppd.sym} 1800 350 0 0 {name=RNF_2 w=1e-6 l=20.00e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1800 320 0 1 {name=l179 sig_type=std_logic lab=nf2}
C {devices/lab_pin.sym} 1800 380 0 1 {name=l180 sig_type=std_logic lab=nf3}
C {sg13g2_pr/rppd.sym} 1900 350 0 0 {name=RNF_3 w=1e-6 l=20.00e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1900 320 0 1 {name=l181 sig_type=std_logic lab=nf3}
C {devices/lab_pin.sym} 1900 380 0 1 {name=l182 sig_type=std_logic lab=nf4}
C {sg13g2_pr/rppd.sym} 2000 350 0 0 {name=RNF_4 w=1e-6 l=20.00e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2000 320 0 1 {name=l183 sig_type=std_logic lab=nf4}
C {devices/lab_pin.sym} 2000 380 0 1 {name=l184 sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MNT0 l=0.13u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 670 0 1 {name=l185 sig_type=std_logic lab=bypass0}
C {devices/lab_pin.sym} 20 730 0 1 {name=l186 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 700 0 0 {name=l187 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 20 700 0 1 {name=l188 sig_type=std_logic lab=vss}
T {static, minimum size} 60 680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=MPT0 l=0.13u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 880 0 1 {name=l189 sig_type=std_logic lab=bypass0}
C {devices/lab_pin.sym} 20 820 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 850 0 0 {name=l191 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 20 850 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {static, minimum size} 60 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MNT1 l=0.13u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
T {static, minimum size} 460 680 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 420 670 0 1 {name=l193 sig_type=std_logic lab=bypass1}
C {devices/lab_pin.sym} 420 730 0 1 {name=l194 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 700 0 0 {name=l195 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 420 700 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 850 0 0 {name=MPT1 l=0.13u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
T {static, minimum size} 460 830 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 420 880 0 1 {name=l197 sig_type=std_logic lab=bypass1}
C {devices/lab_pin.sym} 420 820 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 850 0 0 {name=l199 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 420 850 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MNT2 l=0.13u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
T {static, minimum size} 860 680 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 820 670 0 1 {name=l201 sig_type=std_logic lab=bypass2}
C {devices/lab_pin.sym} 820 730 0 1 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 700 0 0 {name=l203 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 820 700 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 850 0 0 {name=MPT2 l=0.13u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
T {static, minimum size} 860 830 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 820 880 0 1 {name=l205 sig_type=std_logic lab=bypass2}
C {devices/lab_pin.sym} 820 820 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 850 0 0 {name=l207 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 820 850 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MNT3 l=0.13u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
T {static, minimum size} 1260 680 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l209 sig_type=std_logic lab=bypass3}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l211 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 850 0 0 {name=MPT3 l=0.13u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
T {static, minimum size} 1260 830 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1220 880 0 1 {name=l213 sig_type=std_logic lab=bypass3}
C {devices/lab_pin.sym} 1220 820 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 850 0 0 {name=l215 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1220 850 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=MNT4 l=0.13u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
T {static, minimum size} 1660 680 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l217 sig_type=std_logic lab=bypass4}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l218 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l219 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 850 0 0 {name=MPT4 l=0.13u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
T {static, minimum size} 1660 830 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1620 880 0 1 {name=l221 sig_type=std_logic lab=bypass4}
C {devices/lab_pin.sym} 1620 820 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 850 0 0 {name=l223 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 1620 850 0 1 {name=l224 sig_type=std_logic lab=vdd}
