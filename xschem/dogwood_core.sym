v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* dogwood_core.sym
* Analog core and FDC symbol
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -80 -180 80 180 {}
L 4 80 -160 100 -160 {}
B 5 97.5 -162.5 102.5 -157.5 {name=WE dir=inout sim_pinnumber=1}
T {WE} 75 -166 0 1 0.2 0.2 {}
L 4 80 -140 100 -140 {}
B 5 97.5 -142.5 102.5 -137.5 {name=VREF dir=inout sim_pinnumber=2}
T {VREF} 75 -146 0 1 0.2 0.2 {}
L 4 80 -120 100 -120 {}
B 5 97.5 -122.5 102.5 -117.5 {name=BIT dir=out sim_pinnumber=17}
T {BIT} 75 -126 0 1 0.2 0.2 {}
L 4 -100 -160 -80 -160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=IBIAS dir=inout sim_pinnumber=3}
T {IBIAS} -75 -166 0 0 0.2 0.2 {}
L 4 -100 -140 -80 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=CLK dir=in sim_pinnumber=4}
T {CLK} -75 -146 0 0 0.2 0.2 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=PD dir=in sim_pinnumber=5}
T {PD} -75 -126 0 0 0.2 0.2 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=CAL dir=in sim_pinnumber=6}
T {CAL} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=DACEN dir=in sim_pinnumber=7}
T {DACEN} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=T8 dir=in sim_pinnumber=8}
T {T8} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=T7 dir=in sim_pinnumber=9}
T {T7} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=T6 dir=in sim_pinnumber=10}
T {T6} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=T5 dir=in sim_pinnumber=11}
T {T5} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=T4 dir=in sim_pinnumber=12}
T {T4} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=T3 dir=in sim_pinnumber=13}
T {T3} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=T2 dir=in sim_pinnumber=14}
T {T2} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=T1 dir=in sim_pinnumber=15}
T {T1} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=T0 dir=in sim_pinnumber=16}
T {T0} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=VDDA dir=inout sim_pinnumber=18}
T {VDDA} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=VDDD dir=inout sim_pinnumber=19}
T {VDDD} -75 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=VSS dir=inout sim_pinnumber=20}
T {VSS} -75 154 0 0 0.2 0.2 {}
T {@symname} -80 185 0 0 0.3 0.3 {}
T {@name} -80 -200 0 0 0.2 0.2 {}
