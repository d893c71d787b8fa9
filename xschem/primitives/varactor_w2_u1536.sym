v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist varactor_w2_u1536"
template="name=VAR spiceprefix=X"
}
V {}
S {}
E {}
L 4 -60 0 -25 0 {}
L 4 -25 -15 -25 15 {}
L 4 -17 -15 -17 15 {}
L 4 -17 0 17 0 {}
L 4 17 -15 17 15 {}
L 4 25 -15 25 15 {}
L 4 25 0 60 0 {}
L 4 0 -40 0 0 {}
L 4 -32 12 -12 -10 {}
L 4 12 12 32 -10 {}
L 4 0 30 0 40 {}
L 4 -45 -30 45 -30 {dash=3}
L 4 -45 30 45 30 {dash=3}
L 4 -45 -30 -45 30 {dash=3}
L 4 45 -30 45 30 {dash=3}
P 4 4 -10 -12 -16 -9 -13 -6 -10 -12 {fill=true}
P 4 4 34 -12 28 -9 31 -6 34 -12 {fill=true}
B 5 -62.5 -2.5 -57.5 2.5 {name=VP dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=VN dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=W dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=B dir=inout}
T {VP} -55 -12.5 0 0 0.15 0.15 {layer=7}
T {VN} 55 -12.5 0 1 0.15 0.15 {layer=7}
T {W} 5 -40 0 0 0.15 0.15 {layer=7}
T {B} 5 30 0 0 0.15 0.15 {layer=7}
T {@name} 50 -47.5 0 0 0.2 0.2 {}
T {varactor_w2_u1536} 50 32.5 0 0 0.2 0.2 {}
