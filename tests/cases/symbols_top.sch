v {xschem version=3.4.7 file_version=1.2
* rostra-lna symbol check
}
G {}
K {}
V {}
S {}
E {}
C {rostra_lna.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -160 0 0 0 {name=p1 lab=n_rfin}
C {opin.sym} 160 0 0 0 {name=p2 lab=n_rfout}
C {iopin.sym} 0 -80 3 0 {name=p3 lab=n_vcc}
C {iopin.sym} -100 80 1 0 {name=p4 lab=n_vss}
C {ipin.sym} -40 80 3 0 {name=p5 lab=n_iref}
C {ipin.sym} 0 80 3 0 {name=p6 lab=n_pd}
C {ipin.sym} 40 80 3 0 {name=p7 lab=n_fc}
C {ipin.sym} 80 80 3 0 {name=p8 lab=n_gs}
C {opin.sym} 160 40 0 0 {name=p23 lab=n_sat}
C {rostra_lna_rx2.sym} 0 400 0 0 {name=x2}
C {ipin.sym} -220 360 0 0 {name=p9 lab=n_rx2_rfin1}
C {ipin.sym} -220 440 0 0 {name=p10 lab=n_rx2_rfin2}
C {opin.sym} 220 360 0 0 {name=p11 lab=n_rx2_rfout1}
C {opin.sym} 220 440 0 0 {name=p12 lab=n_rx2_rfout2}
C {iopin.sym} 0 300 3 0 {name=p13 lab=n_rx2_vcc}
C {iopin.sym} -160 500 1 0 {name=p14 lab=n_rx2_vss}
C {ipin.sym} -120 500 3 0 {name=p15 lab=n_rx2_iref1}
C {ipin.sym} -80 500 3 0 {name=p16 lab=n_rx2_iref2}
C {ipin.sym} -40 500 3 0 {name=p17 lab=n_rx2_pd1}
C {ipin.sym} 0 500 3 0 {name=p18 lab=n_rx2_pd2}
C {ipin.sym} 40 500 3 0 {name=p19 lab=n_rx2_fc1}
C {ipin.sym} 80 500 3 0 {name=p20 lab=n_rx2_fc2}
C {ipin.sym} 120 500 3 0 {name=p21 lab=n_rx2_gs1}
C {ipin.sym} 160 500 3 0 {name=p22 lab=n_rx2_gs2}
C {opin.sym} 220 340 0 0 {name=p24 lab=n_rx2_sat1}
C {opin.sym} 220 460 0 0 {name=p25 lab=n_rx2_sat2}
