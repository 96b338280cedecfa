v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 220 100 220 {}
L 4 -100 -20 -100 220 {}
L 4 100 -20 100 220 {}
T {@symname} -40 225 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.3 0.3 {}
L 7 100 0 120 0 {}
T {VDD} 95 -5 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VDD dir=inout}
L 7 100 20 120 20 {}
T {VSS} 95 15 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=VSS dir=inout}
L 7 -120 0 -100 0 {}
T {INP} -95 -5 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=INP dir=in}
L 7 -120 20 -100 20 {}
T {INN} -95 15 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=INN dir=in}
L 7 100 40 120 40 {}
T {OUT} 95 35 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=OUT dir=out}
L 7 -120 40 -100 40 {}
T {VBN} -95 35 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VBN dir=in}
L 7 -120 60 -100 60 {}
T {VBNC} -95 55 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VBNC dir=in}
L 7 -120 80 -100 80 {}
T {VBP} -95 75 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VBP dir=in}
L 7 -120 100 -100 100 {}
T {OUTEN} -95 95 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=OUTEN dir=in}
L 7 -120 120 -100 120 {}
T {OUTENB} -95 115 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=OUTENB dir=in}
L 7 -120 140 -100 140 {}
T {REL} -95 135 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=REL dir=in}
L 7 -120 160 -100 160 {}
T {RELB} -95 155 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=RELB dir=in}
L 7 -120 180 -100 180 {}
T {ENABLE} -95 175 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=ENABLE dir=in}
