v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -54 -6 0 0 0.3 0.3 {}
T {@name} 135 -72 0 0 0.2 0.2 {}
P 4 5 130 -60 -130 -60 -130 60 130 60 130 -60 {}
B 5 147.5 -52.5 152.5 -47.5 {name=vdd dir=inout}
L 7 130 -50 150 -50 {}
T {vdd} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=vss dir=inout}
L 7 130 -30 150 -30 {}
T {vss} 125 -34 0 1 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=en dir=in}
L 4 -150 -50 -130 -50 {}
T {en} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=latch dir=in}
L 4 -150 -30 -130 -30 {}
T {latch} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=cmp dir=in}
L 4 -150 -10 -130 -10 {}
T {cmp} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=clk dir=in}
L 4 -150 10 -130 10 {}
T {clk} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=up dir=in}
L 4 -150 30 -130 30 {}
T {up} -125 26 0 0 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=pwm dir=out}
L 4 130 -10 150 -10 {}
T {pwm} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=on dir=out}
L 4 130 10 150 10 {}
T {on} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=onb dir=out}
L 4 130 30 150 30 {}
T {onb} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=gated_clk dir=out}
L 4 130 50 150 50 {}
T {gated_clk} 125 46 0 1 0.2 0.2 {}
