v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* dogwood_fdc_event.sym
* FDC symbol, flip-flops and gates as events
* ----------------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @@OSC @@CLK @@BIT @@VDDD @@VSS dogwood_fdc_event"
template="name=x1"}
V {}
S {}
E {}
B 4 -80 -50 80 50 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=OSC dir=in sim_pinnumber=1}
T {OSC} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=CLK dir=in sim_pinnumber=2}
T {CLK} -75 -16 0 0 0.2 0.2 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=BIT dir=out sim_pinnumber=3}
T {BIT} 75 -36 0 1 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDDD dir=inout sim_pinnumber=4}
T {VDDD} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout sim_pinnumber=5}
T {VSS} -75 24 0 0 0.2 0.2 {}
T {@symname} -80 55 0 0 0.3 0.3 {}
T {@name} -80 -70 0 0 0.2 0.2 {}
