v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvt, 1 um is enough for a static
mode switch or a 150 fF branch} -20 -110 0 0 0.2 0.2 {}
T {2 um, for levels near vdd
such as the bias lines} 380 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=enb}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -200 -70 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 -40 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -200 -10 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -200 20 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 50 0 0 {name=p6 lab=vss}
