v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p0 lab=INA}
C {iopin.sym} 0 20 0 0 {name=p20 lab=INB}
C {iopin.sym} 0 40 0 0 {name=p40 lab=WAKE}
C {iopin.sym} 0 60 0 0 {name=p60 lab=VDD}
C {iopin.sym} 0 80 0 0 {name=p80 lab=VSS}
