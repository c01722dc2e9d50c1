v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 340 60 340 {}
L 4 -60 -20 -60 340 {}
L 4 60 -20 60 340 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vtune dir=in}
L 4 -80 0 -60 0 {}
T {vtune} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=band0 dir=in}
L 4 -80 20 -60 20 {}
T {band0} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=band1 dir=in}
L 4 -80 40 -60 40 {}
T {band1} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=band2 dir=in}
L 4 -80 60 -60 60 {}
T {band2} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=en dir=in}
L 4 -80 80 -60 80 {}
T {en} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=ib_vco dir=inout}
L 4 -80 100 -60 100 {}
T {ib_vco} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=ib_var dir=inout}
L 4 -80 120 -60 120 {}
T {ib_var} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=lp dir=inout}
L 4 -80 140 -60 140 {}
T {lp} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=ln dir=inout}
L 4 -80 160 -60 160 {}
T {ln} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=lc dir=inout}
L 4 -80 180 -60 180 {}
T {lc} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=divp dir=out}
L 4 -80 200 -60 200 {}
T {divp} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=divn dir=out}
L 4 -80 220 -60 220 {}
T {divn} -55 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=outp dir=out}
L 4 -80 240 -60 240 {}
T {outp} -55 234 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=outn dir=out}
L 4 -80 260 -60 260 {}
T {outn} -55 254 0 0 0.2 0.2 {}
B 5 -82.5 277.5 -77.5 282.5 {name=VDDA dir=inout}
L 4 -80 280 -60 280 {}
T {VDDA} -55 274 0 0 0.2 0.2 {}
B 5 -82.5 297.5 -77.5 302.5 {name=VDDD dir=inout}
L 4 -80 300 -60 300 {}
T {VDDD} -55 294 0 0 0.2 0.2 {}
B 5 -82.5 317.5 -77.5 322.5 {name=VSS dir=inout}
L 4 -80 320 -60 320 {}
T {VSS} -55 314 0 0 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} 65 -40 0 0 0.2 0.2 {}
