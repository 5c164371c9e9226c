v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -60 30 -50 40 {}
L 4 -50 40 -60 50 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=inn dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=clk dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {inp} -55 -47 0 0 0.2 0.2 {}
T {inn} -55 -7 0 0 0.2 0.2 {}
T {clk} -45 33 0 0 0.2 0.2 {}
T {outp} 55 -27 0 1 0.2 0.2 {}
T {outn} 55 13 0 1 0.2 0.2 {}
T {vdd} 5 -77 0 0 0.2 0.2 {}
T {vss} 5 65 0 0 0.2 0.2 {}
T {@symname} -30 -100 0 0 0.25 0.25 {}
T {@name} 65 -100 0 0 0.25 0.25 {}
