v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} 0 20 0 0 {name=p20 lab=SENSE}
C {iopin.sym} 0 40 0 0 {name=p40 lab=VSS}
