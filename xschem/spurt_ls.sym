v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -70 40 60 {}
B 5 57.5 -62.5 62.5 -57.5 {name=in dir=in}
L 4 40 -60 60 -60 {}
T {in} 35 -66 0 1 0.15 0.15 {}
B 5 57.5 -42.5 62.5 -37.5 {name=out dir=out}
L 4 40 -40 60 -40 {}
T {out} 35 -46 0 1 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=outb dir=out}
L 4 40 -20 60 -20 {}
T {outb} 35 -26 0 1 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=vddl dir=inout}
L 4 40 0 60 0 {}
T {vddl} 35 -6 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=vdda dir=inout}
L 4 40 20 60 20 {}
T {vdda} 35 14 0 1 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=vssa dir=inout}
L 4 40 40 60 40 {}
T {vssa} 35 34 0 1 0.15 0.15 {}
T {@name} -35 -85 0 0 0.2 0.2 {}
T {spurt_ls} -35 60 0 0 0.2 0.2 {}
