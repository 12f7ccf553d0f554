v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist zapsram8_predecoder"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=A0 dir=in}
L 4 -100 -80 -80 -80 {}
T {A0} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=A1 dir=in}
L 4 -100 -60 -80 -60 {}
T {A1} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=A2 dir=in}
L 4 -100 -40 -80 -40 {}
T {A2} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=A3 dir=in}
L 4 -100 -20 -80 -20 {}
T {A3} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=PL_N0 dir=out}
L 4 80 -80 100 -80 {}
T {PL_N0} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=PL_N1 dir=out}
L 4 80 -60 100 -60 {}
T {PL_N1} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=PL_N2 dir=out}
L 4 80 -40 100 -40 {}
T {PL_N2} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=PL_N3 dir=out}
L 4 80 -20 100 -20 {}
T {PL_N3} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=PH_N0 dir=out}
L 4 80 0 100 0 {}
T {PH_N0} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=PH_N1 dir=out}
L 4 80 20 100 20 {}
T {PH_N1} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=PH_N2 dir=out}
L 4 80 40 100 40 {}
T {PH_N2} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=PH_N3 dir=out}
L 4 80 60 100 60 {}
T {PH_N3} 75 54 0 1 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VDD dir=inout}
L 4 -100 60 -80 60 {}
T {VDD} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VSS dir=inout}
L 4 -100 80 -80 80 {}
T {VSS} -75 74 0 0 0.2 0.2 {}
T {@symname} -80 -120 0 0 0.25 0.25 {}
T {@name} -80 105 0 0 0.25 0.25 {}
