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
L 4 -100 100 100 100 {}
L 4 -100 -20 -100 100 {}
L 4 100 -20 100 100 {}
T {@symname} -40 105 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.3 0.3 {}
L 7 100 0 120 0 {}
T {VDD} 95 -5 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VDD dir=inout sim_pinnumber=1}
L 7 100 20 120 20 {}
T {VSS} 95 15 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=VSS dir=inout sim_pinnumber=2}
L 7 -120 0 -100 0 {}
T {LINE} -95 -5 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=LINE dir=in sim_pinnumber=3}
L 7 -120 20 -100 20 {}
T {TAP} -95 15 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=TAP dir=in sim_pinnumber=4}
L 7 -120 40 -100 40 {}
T {EN} -95 35 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=EN dir=in sim_pinnumber=5}
L 7 -120 60 -100 60 {}
T {ENB} -95 55 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=ENB dir=in sim_pinnumber=6}
L 7 -120 80 -100 80 {}
T {VBN} -95 75 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VBN dir=in sim_pinnumber=7}
L 7 100 40 120 40 {}
T {SETTLED} 95 35 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=SETTLED dir=out sim_pinnumber=8}
