v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M_pull_up
L=0.35
W=3
nf=1
mult=6
ad=0.435 as=0.435
pd=3.29 ps=3.29
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M_pull_down
L=0.5
W=2
nf=1
mult=4
ad=0.29 as=0.29
pd=2.29 ps=2.29
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 lab=IN}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l4 lab=OUT}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=OUT}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 100 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 130 0 1 {name=l8 lab=VSS}
C {devices/ipin.sym} -200 -40 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 200 -40 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 40 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 80 0 1 {name=p4 lab=VSS}
