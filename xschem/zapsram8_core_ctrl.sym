v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist zapsram8_core_ctrl"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=PRE_N dir=in}
L 4 -100 -140 -80 -140 {}
T {PRE_N} -75 -146 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=PARK dir=in}
L 4 -100 -120 -80 -120 {}
T {PARK} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=RWL_EN dir=in}
L 4 -100 -100 -80 -100 {}
T {RWL_EN} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=SAE dir=in}
L 4 -100 -80 -80 -80 {}
T {SAE} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=WWL_EN dir=in}
L 4 -100 -60 -80 -60 {}
T {WWL_EN} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=WDE dir=in}
L 4 -100 -40 -80 -40 {}
T {WDE} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ADDR0 dir=in}
L 4 -100 -20 -80 -20 {}
T {ADDR0} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ADDR1 dir=in}
L 4 -100 0 -80 0 {}
T {ADDR1} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ADDR2 dir=in}
L 4 -100 20 -80 20 {}
T {ADDR2} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ADDR3 dir=in}
L 4 -100 40 -80 40 {}
T {ADDR3} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=DETECT dir=in}
L 4 -100 60 -80 60 {}
T {DETECT} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=WBLB_R dir=in}
L 4 -100 80 -80 80 {}
T {WBLB_R} -75 74 0 0 0.2 0.2 {}
B 5 97.5 -142.5 102.5 -137.5 {name=PRE_N_I dir=out}
L 4 80 -140 100 -140 {}
T {PRE_N_I} 75 -146 0 1 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=PARK_I dir=out}
L 4 80 -120 100 -120 {}
T {PARK_I} 75 -126 0 1 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=RWL_EN_I dir=out}
L 4 80 -100 100 -100 {}
T {RWL_EN_I} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=SAE_I dir=out}
L 4 80 -80 100 -80 {}
T {SAE_I} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=WWL_EN_I dir=out}
L 4 80 -60 100 -60 {}
T {WWL_EN_I} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=WDE_I dir=out}
L 4 80 -40 100 -40 {}
T {WDE_I} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=A0 dir=out}
L 4 80 -20 100 -20 {}
T {A0} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=A1 dir=out}
L 4 80 0 100 0 {}
T {A1} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=A2 dir=out}
L 4 80 20 100 20 {}
T {A2} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=A3 dir=out}
L 4 80 40 100 40 {}
T {A3} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=RWL_R dir=out}
L 4 80 60 100 60 {}
T {RWL_R} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=DONE dir=out}
L 4 80 80 100 80 {}
T {DONE} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=IDLE dir=out}
L 4 80 100 100 100 {}
T {IDLE} 75 94 0 1 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=VDD dir=inout}
L 4 -100 120 -80 120 {}
T {VDD} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=VSS dir=inout}
L 4 -100 140 -80 140 {}
T {VSS} -75 134 0 0 0.2 0.2 {}
T {@symname} -80 -180 0 0 0.25 0.25 {}
T {@name} -80 165 0 0 0.25 0.25 {}
