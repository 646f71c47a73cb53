v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* kedri.sym          KEDRI bias-current reference, macro symbol
* =============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist kedri"
template="name=x1"
spice_sym_def="* kedri is defined in cells/kedri.spice, included by the testbench"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -120 -100 -100 -100 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=vref dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=iout1 dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=iout2 dir=out}
B 5 117.5 17.5 122.5 22.5 {name=iout3 dir=out}
B 5 117.5 57.5 122.5 62.5 {name=iout4 dir=out}
B 5 -122.5 -62.5 -117.5 -57.5 {name=en dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=tc0 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=tc1 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=tc2 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=tc3 dir=in}
T {vdd} 0 -135 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 115 0 0 0.2 0.2 {hcenter=true}
T {vref} -95 -107.5 0 0 0.2 0.2 {}
T {iout1} 95 -67.5 0 1 0.2 0.2 {}
T {iout2} 95 -27.5 0 1 0.2 0.2 {}
T {iout3} 95 12.5 0 1 0.2 0.2 {}
T {iout4} 95 52.5 0 1 0.2 0.2 {}
T {en} -95 -67.5 0 0 0.2 0.2 {}
T {tc0} -95 -27.5 0 0 0.2 0.2 {}
T {tc1} -95 12.5 0 0 0.2 0.2 {}
T {tc2} -95 52.5 0 0 0.2 0.2 {}
T {tc3} -95 92.5 0 0 0.2 0.2 {}
T {kedri} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -160 0 0 0.2 0.2 {}
