v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -36 -6 0 0 0.3 0.3 {}
T {@name} 135 -112 0 0 0.2 0.2 {}
P 4 5 130 -100 -130 -100 -130 100 130 100 130 -100 {}
B 5 147.5 -92.5 152.5 -87.5 {name=vdd dir=inout}
L 7 130 -90 150 -90 {}
T {vdd} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=vss dir=inout}
L 7 130 -70 150 -70 {}
T {vss} 125 -74 0 1 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=vslope dir=in}
L 4 -150 -90 -130 -90 {}
T {vslope} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=fb dir=in}
L 4 -150 -70 -130 -70 {}
T {fb} -125 -74 0 0 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=vr dir=inout}
L 7 130 -50 150 -50 {}
T {vr} 125 -54 0 1 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=ibias dir=in}
L 4 -150 -50 -130 -50 {}
T {ibias} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=trim4 dir=in}
L 4 -150 -30 -130 -30 {}
T {trim4} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=trim3 dir=in}
L 4 -150 -10 -130 -10 {}
T {trim3} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=trim2 dir=in}
L 4 -150 10 -130 10 {}
T {trim2} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=trim1 dir=in}
L 4 -150 30 -130 30 {}
T {trim1} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=trim0 dir=in}
L 4 -150 50 -130 50 {}
T {trim0} -125 46 0 0 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=itrim dir=out}
L 4 130 -30 150 -30 {}
T {itrim} 125 -34 0 1 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=en dir=in}
L 4 -150 70 -130 70 {}
T {en} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=enb dir=in}
L 4 -150 90 -130 90 {}
T {enb} -125 86 0 0 0.2 0.2 {}
