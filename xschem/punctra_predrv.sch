v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Skewed chain, the end of a phase runs through the strong devices} 0 -360 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -270 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=0.3u ng=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l2 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {strong, the phase ends early} 90 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=0.15u ng=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 130 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {weak, the phase starts late} 90 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP2 l=0.13u w=0.2u ng=1 model=sg13_lv_pmos spiceprefix=X
ad=0.068p as=0.068p pd=1.08u ps=1.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l10 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l11 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {weak, the phase starts late} 490 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN2 l=0.13u w=0.6u ng=1 model=sg13_lv_nmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 420 70 0 1 {name=l13 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 420 130 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 100 0 0 {name=l15 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 420 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {strong, the phase ends early} 490 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP3 l=0.13u w=1.5u ng=1 model=sg13_lv_pmos spiceprefix=X
ad=0.51p as=0.51p pd=3.68u ps=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l18 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l19 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {strong, drives phd and its route} 890 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN3 l=0.13u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 820 70 0 1 {name=l21 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 130 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 100 0 0 {name=l23 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 820 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {weak, the phase starts late} 890 80 0 0 0.25 0.25 {}
