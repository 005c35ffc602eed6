v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* dogwood_trim.sym
* Trim array symbol
* ----------------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @@T8 @@T7 @@T6 @@T5 @@T4 @@T3 @@T2 @@T1 @@T0 @@CAL @@PD @@NB @@NT @@FOLDP @@FOLDN @@VDDA @@VSS dogwood_trim"
template="name=x1"}
V {}
S {}
E {}
B 4 -80 -180 80 120
L 4 -100 -160 -80 -160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=T8 dir=in sim_pinnumber=1}
T {T8} -75 -166 0 0 0.2 0.2 {}
L 4 -100 -140 -80 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=T7 dir=in sim_pinnumber=2}
T {T7} -75 -146 0 0 0.2 0.2 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=T6 dir=in sim_pinnumber=3}
T {T6} -75 -126 0 0 0.2 0.2 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=T5 dir=in sim_pinnumber=4}
T {T5} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=T4 dir=in sim_pinnumber=5}
T {T4} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=T3 dir=in sim_pinnumber=6}
T {T3} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=T2 dir=in sim_pinnumber=7}
T {T2} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=T1 dir=in sim_pinnumber=8}
T {T1} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=T0 dir=in sim_pinnumber=9}
T {T0} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=CAL dir=in sim_pinnumber=10}
T {CAL} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=PD dir=in sim_pinnumber=11}
T {PD} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=NB dir=in sim_pinnumber=12}
T {NB} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VDDA dir=inout sim_pinnumber=16}
T {VDDA} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VSS dir=inout sim_pinnumber=17}
T {VSS} -75 94 0 0 0.2 0.2 {}
L 4 80 -120 100 -120 {}
B 5 97.5 -122.5 102.5 -117.5 {name=FOLDP dir=inout sim_pinnumber=14}
T {FOLDP} 75 -126 0 1 0.2 0.2 {}
L 4 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=FOLDN dir=inout sim_pinnumber=15}
T {FOLDN} 75 -106 0 1 0.2 0.2 {}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=NT dir=in sim_pinnumber=13}
T {NT} 75 -86 0 1 0.2 0.2 {}
T {@symname} -80 125 0 0 0.3 0.3 {}
T {@name} -80 -200 0 0 0.2 0.2 {}
