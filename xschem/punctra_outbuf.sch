v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -500 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -470 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 -440 0 0 {name=p3 lab=pbias}
C {devices/ipin.sym} -400 -410 0 0 {name=p4 lab=en}
C {devices/iopin.sym} -400 -380 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -350 0 0 {name=p6 lab=vss}
T {Current source} 0 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPS0 l=1u w=8u ng=2 model=sg13_lv_pmos spiceprefix=X
ad=1.52p as=2.72p pd=8.76u ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {same unit as the CMBUF bias diode, 10 uA} 90 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPS1 l=1u w=8u ng=2 model=sg13_lv_pmos spiceprefix=X
ad=1.52p as=2.72p pd=8.76u ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l6 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l7 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {second unit for 20 uA} 490 -320 0 0 0.25 0.25 {}
T {Follower} 0 -190 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPF l=0.5u w=20u ng=4 model=sg13_lv_pmos spiceprefix=X
ad=3.8p as=5.3p pd=21.52u ps=32.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l11 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 sig_type=std_logic lab=out}
T {body on its source in its own n-well, VSG 0.52 V at ss -40 C leaves MPS 0.28 V} 90 -120 0 0 0.25 0.25 {}
T {Standby} 800 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MNPD l=0.13u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l15 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {holds out at vss in standby. Minimum, because it only sinks the current source's leakage, and it adds well under 1 fF to out} 890 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=MPINV l=0.13u w=0.3u ng=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l18 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l19 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {minimum, static} 890 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNINV l=0.13u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l21 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 820 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l23 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {minimum, leaks about 1 nA at ff 105 C in standby} 890 -20 0 0 0.25 0.25 {}
