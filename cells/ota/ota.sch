v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CORE} -40 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M_tail
L=0.5
W=4.67
nf=1
mult=20
ad=0.67715 as=0.67715
pd=4.96 ps=4.96
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP_TAIL}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M_in_p
L=0.35
W=4.83
nf=1
mult=58
ad=0.70035 as=0.70035
pd=5.12 ps=5.12
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 lab=FOLDN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M_in_n
L=0.35
W=4.83
nf=1
mult=58
ad=0.70035 as=0.70035
pd=5.12 ps=5.12
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l9 lab=FOLDP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 20 170 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M_src_p
L=0.5
W=4.97
nf=1
mult=198
ad=0.72065 as=0.72065
pd=5.26 ps=5.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 230 0 1 {name=l13 lab=SRCP}
C {devices/lab_pin.sym} 280 200 0 0 {name=l14 lab=CMC}
C {devices/lab_pin.sym} 320 170 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 320 200 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M_src_n
L=0.5
W=4.97
nf=1
mult=198
ad=0.72065 as=0.72065
pd=5.26 ps=5.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 430 0 1 {name=l17 lab=SRCN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=CMC}
C {devices/lab_pin.sym} 20 370 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=M_casc_p_p
L=0.35
W=4.97
nf=1
mult=198
ad=0.72065 as=0.72065
pd=5.26 ps=5.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 430 0 1 {name=l21 lab=OUTP}
C {devices/lab_pin.sym} 280 400 0 0 {name=l22 lab=AP_OUTP}
C {devices/lab_pin.sym} 320 370 0 1 {name=l23 lab=SRCP}
C {devices/lab_pin.sym} 320 400 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M_casc_p_n
L=0.35
W=4.97
nf=1
mult=198
ad=0.72065 as=0.72065
pd=5.26 ps=5.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 630 0 1 {name=l25 lab=OUTN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l26 lab=AP_OUTN}
C {devices/lab_pin.sym} 20 570 0 1 {name=l27 lab=SRCN}
C {devices/lab_pin.sym} 20 600 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=M_casc_n_p
L=0.35
W=4.92
nf=1
mult=100
ad=0.7134 as=0.7134
pd=5.21 ps=5.21
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 0 1 {name=l29 lab=OUTP}
C {devices/lab_pin.sym} 280 600 0 0 {name=l30 lab=AN_OUTP}
C {devices/lab_pin.sym} 320 630 0 1 {name=l31 lab=FOLDP}
C {devices/lab_pin.sym} 320 600 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M_casc_n_n
L=0.35
W=4.92
nf=1
mult=100
ad=0.7134 as=0.7134
pd=5.21 ps=5.21
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l33 lab=OUTN}
C {devices/lab_pin.sym} -20 800 0 0 {name=l34 lab=AN_OUTN}
C {devices/lab_pin.sym} 20 830 0 1 {name=l35 lab=FOLDN}
C {devices/lab_pin.sym} 20 800 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 800 0 0 {name=M_sink_p
L=0.5
W=4.99
nf=1
mult=204
ad=0.72355 as=0.72355
pd=5.28 ps=5.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 770 0 1 {name=l37 lab=FOLDP}
C {devices/lab_pin.sym} 280 800 0 0 {name=l38 lab=VBN_SINK}
C {devices/lab_pin.sym} 320 830 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 320 800 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=M_sink_n
L=0.5
W=4.99
nf=1
mult=204
ad=0.72355 as=0.72355
pd=5.28 ps=5.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 1 {name=l41 lab=FOLDN}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l42 lab=VBN_SINK}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l44 lab=VSS}
T {IREF MIRRORS} 560 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M_iref
L=4
W=4.99
nf=1
mult=8
ad=0.72355 as=0.72355
pd=5.28 ps=5.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l45 lab=IREF}
C {devices/lab_pin.sym} 580 0 0 0 {name=l46 lab=IREF}
C {devices/lab_pin.sym} 620 30 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M_feed
L=4
W=4.99
nf=1
mult=8
ad=0.72355 as=0.72355
pd=5.28 ps=5.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l49 lab=VBP_REF}
C {devices/lab_pin.sym} 880 0 0 0 {name=l50 lab=IREF}
C {devices/lab_pin.sym} 920 30 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=M_pref
L=4
W=4.96
nf=1
mult=8
ad=0.7192 as=0.7192
pd=5.25 ps=5.25
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 230 0 1 {name=l53 lab=VBP_REF}
C {devices/lab_pin.sym} 580 200 0 0 {name=l54 lab=VBP_REF}
C {devices/lab_pin.sym} 620 170 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 620 200 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=M_p_sink_ref
L=4
W=4.96
nf=1
mult=10
ad=0.7192 as=0.7192
pd=5.25 ps=5.25
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 230 0 1 {name=l57 lab=VBN_SINK}
C {devices/lab_pin.sym} 880 200 0 0 {name=l58 lab=VBP_REF}
C {devices/lab_pin.sym} 920 170 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 920 200 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=M_p_an_ref
L=4
W=4.96
nf=1
mult=2
ad=0.7192 as=0.7192
pd=5.25 ps=5.25
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 430 0 1 {name=l61 lab=REF_AN}
C {devices/lab_pin.sym} 580 400 0 0 {name=l62 lab=VBP_REF}
C {devices/lab_pin.sym} 620 370 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 620 400 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 0 {name=M_p_tail_cg
L=4
W=4.96
nf=1
mult=1
ad=0.7192 as=0.7192
pd=5.25 ps=5.25
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 430 0 1 {name=l65 lab=VBP_TAIL}
C {devices/lab_pin.sym} 880 400 0 0 {name=l66 lab=VBP_REF}
C {devices/lab_pin.sym} 920 370 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 920 400 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=M_p_cm_ref
L=4
W=4.96
nf=1
mult=4
ad=0.7192 as=0.7192
pd=5.25 ps=5.25
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 630 0 1 {name=l69 lab=XCM}
C {devices/lab_pin.sym} 580 600 0 0 {name=l70 lab=VBP_REF}
C {devices/lab_pin.sym} 620 570 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 620 600 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=M_p_incm
L=4
W=4.96
nf=1
mult=3
ad=0.7192 as=0.7192
pd=5.25 ps=5.25
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 630 0 1 {name=l73 lab=TV}
C {devices/lab_pin.sym} 880 600 0 0 {name=l74 lab=VBP_REF}
C {devices/lab_pin.sym} 920 570 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 920 600 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=M_n_incm
L=4
W=4.99
nf=1
mult=2
ad=0.72355 as=0.72355
pd=5.28 ps=5.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 770 0 1 {name=l77 lab=VINCM}
C {devices/lab_pin.sym} 580 800 0 0 {name=l78 lab=IREF}
C {devices/lab_pin.sym} 620 830 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 620 800 0 1 {name=l80 lab=VSS}
T {CASCODE GATES UNTIL THE BOOSTERS} 1160 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M_p_gn_p
L=4
W=4.96
nf=1
mult=4
ad=0.7192 as=0.7192
pd=5.25 ps=5.25
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l81 lab=AN_OUTP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l82 lab=VBP_REF}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M_p_gn_n
L=4
W=4.96
nf=1
mult=4
ad=0.7192 as=0.7192
pd=5.25 ps=5.25
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l85 lab=AN_OUTN}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l86 lab=VBP_REF}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=M_p_gn_b
L=4
W=4.96
nf=1
mult=4
ad=0.7192 as=0.7192
pd=5.25 ps=5.25
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l89 lab=VGN_B}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l90 lab=VBP_REF}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=M_gn_p
L=0.5
W=1
nf=1
mult=1
ad=0.145 as=0.145
pd=1.29 ps=1.29
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l93 lab=AN_OUTP}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l94 lab=AN_OUTP}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=M_gn_n
L=0.5
W=1
nf=1
mult=1
ad=0.145 as=0.145
pd=1.29 ps=1.29
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l97 lab=AN_OUTN}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l98 lab=AN_OUTN}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=M_gn_b
L=0.5
W=1
nf=1
mult=1
ad=0.145 as=0.145
pd=1.29 ps=1.29
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l101 lab=VGN_B}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l102 lab=VGN_B}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=M_n_gp_p
L=4
W=4.99
nf=1
mult=2
ad=0.72355 as=0.72355
pd=5.28 ps=5.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l105 lab=AP_OUTP}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l106 lab=IREF}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 600 0 0 {name=M_n_gp_n
L=4
W=4.99
nf=1
mult=2
ad=0.72355 as=0.72355
pd=5.28 ps=5.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l109 lab=AP_OUTN}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l110 lab=IREF}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 0 {name=M_n_gp_b
L=4
W=4.99
nf=1
mult=2
ad=0.72355 as=0.72355
pd=5.28 ps=5.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l113 lab=VGP_B}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l114 lab=IREF}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 800 0 0 {name=M_gp_p
L=0.35
W=1
nf=1
mult=1
ad=0.145 as=0.145
pd=1.29 ps=1.29
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l117 lab=AP_OUTP}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l118 lab=AP_OUTP}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=M_gp_n
L=0.35
W=1
nf=1
mult=1
ad=0.145 as=0.145
pd=1.29 ps=1.29
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l121 lab=AP_OUTN}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l122 lab=AP_OUTN}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1000 0 0 {name=M_gp_b
L=0.35
W=1
nf=1
mult=1
ad=0.145 as=0.145
pd=1.29 ps=1.29
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l125 lab=VGP_B}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l126 lab=VGP_B}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l128 lab=VDD}
T {SINK REFERENCE AND AN REFERENCE} 1760 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M_sr_casc
L=0.35
W=4.92
nf=1
mult=8
ad=0.7134 as=0.7134
pd=5.21 ps=5.21
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l129 lab=VBN_SINK}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l130 lab=VGN_B}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l131 lab=FREF}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=M_sink_ref
L=0.5
W=4.99
nf=1
mult=10
ad=0.72355 as=0.72355
pd=5.28 ps=5.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l133 lab=FREF}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l134 lab=VBN_SINK}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=M_an_ref
L=0.5
W=4.41
nf=1
mult=2
ad=0.63945 as=0.63945
pd=4.7 ps=4.7
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l137 lab=REF_AN}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l138 lab=REF_AN}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l139 lab=FREF}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l140 lab=VSS}
T {TAIL REPLICA} 2360 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=M_tail_ref
L=0.5
W=4.67
nf=1
mult=1
ad=0.67715 as=0.67715
pd=4.96 ps=4.96
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l141 lab=TREF}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l142 lab=VBP_TAIL}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 0 0 0 {name=M_in_ref
L=0.35
W=4.83
nf=1
mult=6
ad=0.70035 as=0.70035
pd=5.12 ps=5.12
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l145 lab=DREF}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l146 lab=VINCM}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l147 lab=TREF}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l148 lab=TREF}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 200 0 0 {name=M_tr_sink
L=0.5
W=4.99
nf=1
mult=10
ad=0.72355 as=0.72355
pd=5.28 ps=5.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l149 lab=DREF}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l150 lab=VBN_SINK}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 200 0 0 {name=M_tr_cg
L=0.35
W=3
nf=1
mult=1
ad=0.435 as=0.435
pd=3.29 ps=3.29
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l153 lab=VBP_TAIL}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l154 lab=VGN_B}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l155 lab=DREF}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l156 lab=VSS}
T {VINCM} 2960 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=M_incm_f
L=0.35
W=4.83
nf=1
mult=6
ad=0.70035 as=0.70035
pd=5.12 ps=5.12
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l158 lab=VBP_TAIL}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l159 lab=TV}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l160 lab=TV}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 0 0 0 {name=M_incm_d
L=0.35
W=4.83
nf=1
mult=1
ad=0.70035 as=0.70035
pd=5.12 ps=5.12
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l161 lab=VINCM}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l162 lab=VINCM}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l163 lab=TV}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l164 lab=TV}
T {VBIAS_CM REPLICA AND AP REFERENCE} 3560 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 0 0 0 {name=M_cm_src
L=0.5
W=4.97
nf=1
mult=10
ad=0.72065 as=0.72065
pd=5.26 ps=5.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l165 lab=REF_AP}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l166 lab=VBIAS_CM}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 0 0 0 {name=M_cm_casc
L=0.35
W=4.97
nf=1
mult=10
ad=0.72065 as=0.72065
pd=5.26 ps=5.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 30 0 1 {name=l169 lab=BCM}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l170 lab=VGP_B}
C {devices/lab_pin.sym} 3920 -30 0 1 {name=l171 lab=REF_AP}
C {devices/lab_pin.sym} 3920 0 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 200 0 0 {name=M_cm_nd
L=0.5
W=4.99
nf=1
mult=8
ad=0.72355 as=0.72355
pd=5.28 ps=5.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 170 0 1 {name=l173 lab=BCM}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l174 lab=BCM}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 200 0 0 {name=M_cm_q
L=0.5
W=4.99
nf=1
mult=5
ad=0.72355 as=0.72355
pd=5.28 ps=5.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 170 0 1 {name=l177 lab=XCM}
C {devices/lab_pin.sym} 3880 200 0 0 {name=l178 lab=BCM}
C {devices/lab_pin.sym} 3920 230 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 3920 200 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 400 0 0 {name=M_cm_pull
L=4
W=4.99
nf=1
mult=4
ad=0.72355 as=0.72355
pd=5.28 ps=5.28
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 370 0 1 {name=l181 lab=VBIAS_CM}
C {devices/lab_pin.sym} 3580 400 0 0 {name=l182 lab=XCM}
C {devices/lab_pin.sym} 3620 430 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 3620 400 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 400 0 0 {name=M_cm_pd
L=0.5
W=4.97
nf=1
mult=4
ad=0.72065 as=0.72065
pd=5.26 ps=5.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 430 0 1 {name=l185 lab=VBIAS_CM}
C {devices/lab_pin.sym} 3880 400 0 0 {name=l186 lab=VBIAS_CM}
C {devices/lab_pin.sym} 3920 370 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 3920 400 0 1 {name=l188 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 600 0 0 {name=M_cm_comp
L=4
W=4.96
nf=1
mult=12
ad=0.7192 as=0.7192
pd=5.25 ps=5.25
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 630 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l190 lab=XCM}
C {devices/lab_pin.sym} 3620 570 0 1 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 3620 600 0 1 {name=l192 lab=VDD}
C {devices/iopin.sym} -400 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=VCM}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=VINCM}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=VBIAS_CM}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=IREF}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=CMC}
