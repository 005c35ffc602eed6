v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* dogwood_trim.sym
* Trim array symbol
* ----------------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @@T8 @@T7 @@T6 @@T5 @@T4 @@T3 @@T2 @@T1 @@T0 @@CAL @@PD @@NB @@FOLDP @@FOLDN @@VDDA @@VSS dogwood_trim"
template="name=x1"}
V {}
S {}
E {}
B 4 -80 -150 80 150
L 4 80 -130 100 -130 {}
B 5 97.5 -132.5 102.5 -127.5 {name=FOLDP dir=inout sim_pinnumber=13}
T {FOLDP} 75 -136 0 1 0.2 0.2 {}
L 4 80 -110 100 -110 {}
B 5 97.5 -112.5 102.5 -107.5 {name=FOLDN dir=inout sim_pinnumber=14}
T {FOLDN} 75 -116 0 1 0.2 0.2 {}
L 4 -100 -130 -80 -130 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=T8 dir=in sim_pinnumber=1}
T {T8} -75 -136 0 0 0.2 0.2 {}
L 4 -100 -110 -80 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=T7 dir=in sim_pinnumber=2}
T {T7} -75 -116 0 0 0.2 0.2 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=T6 dir=in sim_pinnumber=3}
T {T6} -75 -96 0 0 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=T5 dir=in sim_pinnumber=4}
T {T5} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=T4 dir=in sim_pinnumber=5}
T {T4} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=T3 dir=in sim_pinnumber=6}
T {T3} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=T2 dir=in sim_pinnumber=7}
T {T2} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=T1 dir=in sim_pinnumber=8}
T {T1} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=T0 dir=in sim_pinnumber=9}
T {T0} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=CAL dir=in sim_pinnumber=10}
T {CAL} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=PD dir=in sim_pinnumber=11}
T {PD} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=NB dir=in sim_pinnumber=12}
T {NB} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=VDDA dir=inout sim_pinnumber=15}
T {VDDA} -75 104 0 0 0.2 0.2 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=VSS dir=inout sim_pinnumber=16}
T {VSS} -75 124 0 0 0.2 0.2 {}
T {@symname} -80 155 0 0 0.3 0.3 {}
T {@name} -80 -170 0 0 0.2 0.2 {}
