v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* dogwood_gm.sym
* Transconductor symbol
* ----------------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @@WE @@VREF @@CAL @@PD @@NB @@PB @@NC @@PC @@OUTP @@OUTN @@FOLDP @@FOLDN @@CMS @@CMG @@NT @@VDDA @@VSS dogwood_gm"
template="name=x1"}
V {}
S {}
E {}
B 4 -80 -120 80 100
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=WE dir=inout sim_pinnumber=1}
T {WE} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VREF dir=inout sim_pinnumber=2}
T {VREF} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=CAL dir=in sim_pinnumber=3}
T {CAL} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PD dir=in sim_pinnumber=4}
T {PD} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=NB dir=in sim_pinnumber=5}
T {NB} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=PB dir=in sim_pinnumber=6}
T {PB} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=NC dir=in sim_pinnumber=7}
T {NC} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=PC dir=in sim_pinnumber=8}
T {PC} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VDDA dir=inout sim_pinnumber=16}
T {VDDA} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VSS dir=inout sim_pinnumber=17}
T {VSS} -75 74 0 0 0.2 0.2 {}
L 4 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=OUTP dir=out sim_pinnumber=9}
T {OUTP} 75 -106 0 1 0.2 0.2 {}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=OUTN dir=out sim_pinnumber=10}
T {OUTN} 75 -86 0 1 0.2 0.2 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=FOLDP dir=inout sim_pinnumber=11}
T {FOLDP} 75 -66 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=FOLDN dir=inout sim_pinnumber=12}
T {FOLDN} 75 -46 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=CMS dir=out sim_pinnumber=13}
T {CMS} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=CMG dir=in sim_pinnumber=14}
T {CMG} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=NT dir=out sim_pinnumber=15}
T {NT} 75 14 0 1 0.2 0.2 {}
T {@symname} -80 105 0 0 0.3 0.3 {}
T {@name} -80 -140 0 0 0.2 0.2 {}
