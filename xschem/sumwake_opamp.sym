v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 -60 70 {}
L 4 -60 -70 80 0 {}
L 4 -60 70 80 0 {}
L 4 0 -90 0 -40 {}
L 4 0 40 0 90 {}
L 4 -100 20 -60 20 {}
L 4 -100 -20 -60 -20 {}
L 4 80 0 120 0 {}
L 4 -100 50 -60 50 {}
L 4 40 -70 40 -20 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=avdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=inp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
B 5 -102.5 47.5 -97.5 52.5 {name=ibias dir=in}
B 5 37.5 -72.5 42.5 -67.5 {name=pd dir=in}
T {avdd} 5 -85 0 0 0.2 0.2 {}
T {vss} 5 70 0 0 0.2 0.2 {}
T {+} -55 10 0 0 0.25 0.25 {}
T {-} -55 -30 0 0 0.25 0.25 {}
T {ibias} -55 40 0 0 0.15 0.15 {}
T {pd} 45 -85 0 0 0.2 0.2 {}
T {@name} 80 -60 0 0 0.2 0.2 {}
T {@symname} 0 70 0 0 0.2 0.2 {}
