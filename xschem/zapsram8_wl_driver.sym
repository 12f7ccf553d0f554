v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist zapsram8_wl_driver"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=SEL dir=in}
L 4 -80 -60 -60 -60 {}
T {SEL} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=RWL_EN dir=in}
L 4 -80 -40 -60 -40 {}
T {RWL_EN} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=WWL_EN dir=in}
L 4 -80 -20 -60 -20 {}
T {WWL_EN} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=RWL dir=out}
L 4 60 -60 80 -60 {}
T {RWL} 55 -66 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=WWL dir=out}
L 4 60 -40 80 -40 {}
T {WWL} 55 -46 0 1 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VDD dir=inout}
L 4 -80 40 -60 40 {}
T {VDD} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
L 4 -80 60 -60 60 {}
T {VSS} -55 54 0 0 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.25 0.25 {}
T {@name} -60 85 0 0 0.25 0.25 {}
