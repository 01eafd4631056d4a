v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switch bank: phase k puts Ck on a and C(k+2) on b} 0 -560 0 0 0.4 0.4 {}
T {Final phase drivers} 1000 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -500 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -300 -470 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 -440 0 0 {name=p3 lab=phd0}
C {devices/ipin.sym} -300 -410 0 0 {name=p4 lab=phd1}
C {devices/ipin.sym} -300 -380 0 0 {name=p5 lab=phd2}
C {devices/ipin.sym} -300 -350 0 0 {name=p6 lab=phd3}
C {devices/iopin.sym} -300 -320 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 -290 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MSA0 l=0.13u w=16u ng=8 model=sg13_lv_nmos spiceprefix=X
ad=3.04p as=3.64p pd=19.04u ps=23.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l2 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=ph0}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Rsw under 200 ohm at slow corners, 1.08 V, source at 0.27 V} 90 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -400 0 0 {name=MSB0 l=0.13u w=16u ng=8 model=sg13_lv_nmos spiceprefix=X
ad=3.04p as=3.64p pd=19.04u ps=23.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l5 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l6 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l7 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l8 sig_type=std_logic lab=vss}
T {same as MSA, drain strips face b} 590 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MSA1 l=0.13u w=16u ng=8 model=sg13_lv_nmos spiceprefix=X
ad=3.04p as=3.64p pd=19.04u ps=23.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l9 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l10 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l11 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Rsw under 200 ohm at slow corners, 1.08 V, source at 0.27 V} 90 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -250 0 0 {name=MSB1 l=0.13u w=16u ng=8 model=sg13_lv_nmos spiceprefix=X
ad=3.04p as=3.64p pd=19.04u ps=23.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l13 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l14 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l15 sig_type=std_logic lab=ph3}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l16 sig_type=std_logic lab=vss}
T {same as MSA, drain strips face b} 590 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MSA2 l=0.13u w=16u ng=8 model=sg13_lv_nmos spiceprefix=X
ad=3.04p as=3.64p pd=19.04u ps=23.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l17 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l18 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l19 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Rsw under 200 ohm at slow corners, 1.08 V, source at 0.27 V} 90 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MSB2 l=0.13u w=16u ng=8 model=sg13_lv_nmos spiceprefix=X
ad=3.04p as=3.64p pd=19.04u ps=23.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l21 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l22 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l23 sig_type=std_logic lab=ph0}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {same as MSA, drain strips face b} 590 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MSA3 l=0.13u w=16u ng=8 model=sg13_lv_nmos spiceprefix=X
ad=3.04p as=3.64p pd=19.04u ps=23.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 20 0 1 {name=l25 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 80 0 1 {name=l26 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} -20 50 0 0 {name=l27 sig_type=std_logic lab=ph3}
C {devices/lab_pin.sym} 20 50 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Rsw under 200 ohm at slow corners, 1.08 V, source at 0.27 V} 90 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 50 0 0 {name=MSB3 l=0.13u w=16u ng=8 model=sg13_lv_nmos spiceprefix=X
ad=3.04p as=3.64p pd=19.04u ps=23.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 520 20 0 1 {name=l29 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 520 80 0 1 {name=l30 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 480 50 0 0 {name=l31 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 520 50 0 1 {name=l32 sig_type=std_logic lab=vss}
T {same as MSA, drain strips face b} 590 30 0 0 0.25 0.25 {}
T {Capacitors: 16 units each, placed in the 8 x 8 common-centroid array} 0 240 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C0_0 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 0 270 0 1 {name=l1000 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 0 330 0 1 {name=l1001 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 300 0 0 {name=C0_1 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 150 270 0 1 {name=l1002 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 150 330 0 1 {name=l1003 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C0_2 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 300 270 0 1 {name=l1004 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 300 330 0 1 {name=l1005 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 300 0 0 {name=C0_3 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 450 270 0 1 {name=l1006 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 450 330 0 1 {name=l1007 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C0_4 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 600 270 0 1 {name=l1008 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 600 330 0 1 {name=l1009 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 300 0 0 {name=C0_5 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 750 270 0 1 {name=l1010 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 750 330 0 1 {name=l1011 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=C0_6 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 900 270 0 1 {name=l1012 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 900 330 0 1 {name=l1013 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 300 0 0 {name=C0_7 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1050 270 0 1 {name=l1014 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 1050 330 0 1 {name=l1015 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C0_8 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l1016 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l1017 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1350 300 0 0 {name=C0_9 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1350 270 0 1 {name=l1018 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 1350 330 0 1 {name=l1019 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=C0_10 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l1020 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l1021 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1650 300 0 0 {name=C0_11 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1650 270 0 1 {name=l1022 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 1650 330 0 1 {name=l1023 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 300 0 0 {name=C0_12 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l1024 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l1025 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1950 300 0 0 {name=C0_13 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1950 270 0 1 {name=l1026 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 1950 330 0 1 {name=l1027 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 300 0 0 {name=C0_14 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 2100 270 0 1 {name=l1028 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l1029 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2250 300 0 0 {name=C0_15 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 2250 270 0 1 {name=l1030 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 2250 330 0 1 {name=l1031 sig_type=std_logic lab=vss}
T {C0: 16 x 3.76 pF units of 50 um, 60 pF, so the 64 units stay under the recommended MIM area of a chip} 2450 280 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C1_0 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 0 370 0 1 {name=l1032 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 0 430 0 1 {name=l1033 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 400 0 0 {name=C1_1 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 150 370 0 1 {name=l1034 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 150 430 0 1 {name=l1035 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=C1_2 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 300 370 0 1 {name=l1036 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 300 430 0 1 {name=l1037 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 400 0 0 {name=C1_3 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 450 370 0 1 {name=l1038 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 450 430 0 1 {name=l1039 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C1_4 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 600 370 0 1 {name=l1040 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 600 430 0 1 {name=l1041 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 400 0 0 {name=C1_5 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 750 370 0 1 {name=l1042 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 750 430 0 1 {name=l1043 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=C1_6 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 900 370 0 1 {name=l1044 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 900 430 0 1 {name=l1045 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 400 0 0 {name=C1_7 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1050 370 0 1 {name=l1046 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 1050 430 0 1 {name=l1047 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=C1_8 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l1048 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l1049 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1350 400 0 0 {name=C1_9 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1350 370 0 1 {name=l1050 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 1350 430 0 1 {name=l1051 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=C1_10 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1500 370 0 1 {name=l1052 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 1500 430 0 1 {name=l1053 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1650 400 0 0 {name=C1_11 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1650 370 0 1 {name=l1054 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 1650 430 0 1 {name=l1055 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=C1_12 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1800 370 0 1 {name=l1056 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 1800 430 0 1 {name=l1057 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1950 400 0 0 {name=C1_13 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1950 370 0 1 {name=l1058 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 1950 430 0 1 {name=l1059 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 400 0 0 {name=C1_14 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 2100 370 0 1 {name=l1060 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 2100 430 0 1 {name=l1061 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2250 400 0 0 {name=C1_15 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 2250 370 0 1 {name=l1062 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 2250 430 0 1 {name=l1063 sig_type=std_logic lab=vss}
T {C1: 16 x 3.76 pF units of 50 um, 60 pF, so the 64 units stay under the recommended MIM area of a chip} 2450 380 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C2_0 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 0 470 0 1 {name=l1064 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 0 530 0 1 {name=l1065 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 500 0 0 {name=C2_1 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 150 470 0 1 {name=l1066 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 150 530 0 1 {name=l1067 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 500 0 0 {name=C2_2 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 300 470 0 1 {name=l1068 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 300 530 0 1 {name=l1069 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 500 0 0 {name=C2_3 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 450 470 0 1 {name=l1070 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 450 530 0 1 {name=l1071 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=C2_4 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 600 470 0 1 {name=l1072 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 600 530 0 1 {name=l1073 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 500 0 0 {name=C2_5 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 750 470 0 1 {name=l1074 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 750 530 0 1 {name=l1075 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 500 0 0 {name=C2_6 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 900 470 0 1 {name=l1076 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 900 530 0 1 {name=l1077 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 500 0 0 {name=C2_7 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1050 470 0 1 {name=l1078 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 1050 530 0 1 {name=l1079 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=C2_8 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l1080 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l1081 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1350 500 0 0 {name=C2_9 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1350 470 0 1 {name=l1082 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 1350 530 0 1 {name=l1083 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 500 0 0 {name=C2_10 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1500 470 0 1 {name=l1084 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 1500 530 0 1 {name=l1085 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1650 500 0 0 {name=C2_11 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1650 470 0 1 {name=l1086 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 1650 530 0 1 {name=l1087 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 500 0 0 {name=C2_12 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1800 470 0 1 {name=l1088 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 1800 530 0 1 {name=l1089 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1950 500 0 0 {name=C2_13 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1950 470 0 1 {name=l1090 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 1950 530 0 1 {name=l1091 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 500 0 0 {name=C2_14 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 2100 470 0 1 {name=l1092 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 2100 530 0 1 {name=l1093 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2250 500 0 0 {name=C2_15 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 2250 470 0 1 {name=l1094 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 2250 530 0 1 {name=l1095 sig_type=std_logic lab=vss}
T {C2: 16 x 3.76 pF units of 50 um, 60 pF, so the 64 units stay under the recommended MIM area of a chip} 2450 480 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C3_0 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 0 570 0 1 {name=l1096 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 0 630 0 1 {name=l1097 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 600 0 0 {name=C3_1 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 150 570 0 1 {name=l1098 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 150 630 0 1 {name=l1099 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C3_2 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 300 570 0 1 {name=l1100 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 300 630 0 1 {name=l1101 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 600 0 0 {name=C3_3 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 450 570 0 1 {name=l1102 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 450 630 0 1 {name=l1103 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C3_4 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 600 570 0 1 {name=l1104 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 600 630 0 1 {name=l1105 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 600 0 0 {name=C3_5 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 750 570 0 1 {name=l1106 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 750 630 0 1 {name=l1107 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=C3_6 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 900 570 0 1 {name=l1108 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 900 630 0 1 {name=l1109 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 600 0 0 {name=C3_7 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1050 570 0 1 {name=l1110 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 1050 630 0 1 {name=l1111 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C3_8 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l1112 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l1113 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1350 600 0 0 {name=C3_9 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1350 570 0 1 {name=l1114 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 1350 630 0 1 {name=l1115 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=C3_10 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1500 570 0 1 {name=l1116 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 1500 630 0 1 {name=l1117 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1650 600 0 0 {name=C3_11 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1650 570 0 1 {name=l1118 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 1650 630 0 1 {name=l1119 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=C3_12 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1800 570 0 1 {name=l1120 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 1800 630 0 1 {name=l1121 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1950 600 0 0 {name=C3_13 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1950 570 0 1 {name=l1122 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 1950 630 0 1 {name=l1123 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 600 0 0 {name=C3_14 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l1124 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 2100 630 0 1 {name=l1125 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2250 600 0 0 {name=C3_15 model=cap_cmim w=50u l=50u spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 2250 570 0 1 {name=l1126 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 2250 630 0 1 {name=l1127 sig_type=std_logic lab=vss}
T {C3: 16 x 3.76 pF units of 50 um, 60 pF, so the 64 units stay under the recommended MIM area of a chip} 2450 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 0 {name=MNF0 l=0.13u w=4u ng=2 model=sg13_lv_nmos spiceprefix=X
ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l65 sig_type=std_logic lab=ph0}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l67 sig_type=std_logic lab=phd0}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l68 sig_type=std_logic lab=vss}
T {strong pull-down opens the switch early} 1190 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=MPF0 l=0.13u w=1.5u ng=1 model=sg13_lv_pmos spiceprefix=X
ad=0.51p as=0.51p pd=3.68u ps=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l69 sig_type=std_logic lab=ph0}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l71 sig_type=std_logic lab=phd0}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {weak pull-up closes the switch late} 1590 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -250 0 0 {name=MNF1 l=0.13u w=4u ng=2 model=sg13_lv_nmos spiceprefix=X
ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l73 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l75 sig_type=std_logic lab=phd1}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l76 sig_type=std_logic lab=vss}
T {strong pull-down opens the switch early} 1190 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -250 0 0 {name=MPF1 l=0.13u w=1.5u ng=1 model=sg13_lv_pmos spiceprefix=X
ad=0.51p as=0.51p pd=3.68u ps=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1520 -220 0 1 {name=l77 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1520 -280 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l79 sig_type=std_logic lab=phd1}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {weak pull-up closes the switch late} 1590 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=MNF2 l=0.13u w=4u ng=2 model=sg13_lv_nmos spiceprefix=X
ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l81 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l83 sig_type=std_logic lab=phd2}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l84 sig_type=std_logic lab=vss}
T {strong pull-down opens the switch early} 1190 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MPF2 l=0.13u w=1.5u ng=1 model=sg13_lv_pmos spiceprefix=X
ad=0.51p as=0.51p pd=3.68u ps=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l85 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l87 sig_type=std_logic lab=phd2}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {weak pull-up closes the switch late} 1590 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 50 0 0 {name=MNF3 l=0.13u w=4u ng=2 model=sg13_lv_nmos spiceprefix=X
ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1120 20 0 1 {name=l89 sig_type=std_logic lab=ph3}
C {devices/lab_pin.sym} 1120 80 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 50 0 0 {name=l91 sig_type=std_logic lab=phd3}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l92 sig_type=std_logic lab=vss}
T {strong pull-down opens the switch early} 1190 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 50 0 0 {name=MPF3 l=0.13u w=1.5u ng=1 model=sg13_lv_pmos spiceprefix=X
ad=0.51p as=0.51p pd=3.68u ps=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1520 80 0 1 {name=l93 sig_type=std_logic lab=ph3}
C {devices/lab_pin.sym} 1520 20 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 50 0 0 {name=l95 sig_type=std_logic lab=phd3}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {weak pull-up closes the switch late} 1590 30 0 0 0.25 0.25 {}
