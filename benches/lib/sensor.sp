* sensor: collection diode and its charge (bench model)
* n-well diode 2.6 x 2.6 um (5.06 fF at 1 V, tt); slot k: nK electrons in 2 ns from tK
.subckt sensor pd vss n1=0 t1=1u n2=0 t2=2u n3=0 t3=3u n4=0 t4=4u n5=0 t5=5u n6=0 t6=6u n7=0 t7=7u n8=0 t8=8u
XD vss pd sky130_fd_pr__model__parasitic__diode_pd2nw area=6.76 perim=10.4
I1 pd vss PULSE(0 {n1*1.602177e-19/2e-9} {t1} 0.1n 0.1n 1.9n 1)
I2 pd vss PULSE(0 {n2*1.602177e-19/2e-9} {t2} 0.1n 0.1n 1.9n 1)
I3 pd vss PULSE(0 {n3*1.602177e-19/2e-9} {t3} 0.1n 0.1n 1.9n 1)
I4 pd vss PULSE(0 {n4*1.602177e-19/2e-9} {t4} 0.1n 0.1n 1.9n 1)
I5 pd vss PULSE(0 {n5*1.602177e-19/2e-9} {t5} 0.1n 0.1n 1.9n 1)
I6 pd vss PULSE(0 {n6*1.602177e-19/2e-9} {t6} 0.1n 0.1n 1.9n 1)
I7 pd vss PULSE(0 {n7*1.602177e-19/2e-9} {t7} 0.1n 0.1n 1.9n 1)
I8 pd vss PULSE(0 {n8*1.602177e-19/2e-9} {t8} 0.1n 0.1n 1.9n 1)
.ends sensor
