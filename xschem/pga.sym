v {xschem version=3.4.4 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 120 -60 140 -60 {}
L 4 120 -40 140 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=vinp dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=vinn dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=voutp dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=voutn dir=out}
B 5 -142.5 -2.5 -137.5 2.5 {name=vcm dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=iref dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=range dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=ena dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {vinp} -115 -66 0 0 0.2 0.2 {}
T {vinn} -115 -46 0 0 0.2 0.2 {}
T {voutp} 115 -66 0 1 0.2 0.2 {}
T {voutn} 115 -46 0 1 0.2 0.2 {}
T {vcm} -115 -6 0 0 0.2 0.2 {}
T {iref} -115 14 0 0 0.2 0.2 {}
T {range} -115 54 0 0 0.2 0.2 {}
T {ena} -115 74 0 0 0.2 0.2 {}
T {vdd} 5 -96 0 0 0.2 0.2 {}
T {vss} 5 80 0 0 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.3 0.3 {}
T {@name} 125 -100 0 0 0.2 0.2 {}
