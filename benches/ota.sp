KEDRI OTA input offset in the regulation loop
* =============================================================================
* ota.sp          OTA input offset, closed through a stand-in pass device
* =============================================================================
* The OTA alone in the loop as it is used. Four kit units stand in for the
* pass device, from a drain held at 1.0 V to node N, and an ideal 44.6 kOhm
* stands in for the reference resistor. The bias sink ramps with the supply,
* as the bias block's does. The loop biases itself, so the offset is read at
* the end of a transient and never from an operating point.

.include cells/kedri_ota.spice

vsupply  vdd 0     pwl(0 0 10u {vdd})
ibias    ibias 0   pwl(0 0 10u 1.5u)
vinp     inp 0     dc 0.45
vhold    hold 0    dc 0
vdrain   drain 0   dc 1.0

xdut     vdd 0 inp node_n gate ibias hold  kedri_ota

* -----------------------------------------------------------------------------
* Loop stand-ins
* -----------------------------------------------------------------------------

xpass1   drain gate node_n 0  sky130_fd_pr__nfet_01v8  w=10 l=1  ad=2.9 as=2.9 pd=20.58 ps=20.58
xpass2   drain gate node_n 0  sky130_fd_pr__nfet_01v8  w=10 l=1  ad=2.9 as=2.9 pd=20.58 ps=20.58
xpass3   drain gate node_n 0  sky130_fd_pr__nfet_01v8  w=10 l=1  ad=2.9 as=2.9 pd=20.58 ps=20.58
xpass4   drain gate node_n 0  sky130_fd_pr__nfet_01v8  w=10 l=1  ad=2.9 as=2.9 pd=20.58 ps=20.58
rref     node_n 0  44.6k

* A 0.1 mV figure needs node voltages settled well below the default
* tolerance of 1e-3 of 0.45 V.
.options reltol=1e-6 vntol=1e-9

.control
save v(node_n) v(inp) v(gate)
tran 50n 40u

* settled offset and pass gate, the mean of the last 5 us
linearize
let last = length(time) - 1
let first = last - 100
let offset = v(node_n) - v(inp)
let offset_mv = 1e3*mean(offset[$&first,$&last])
let gate_v = mean(v(gate)[$&first,$&last])
echo "offset_mv = $&offset_mv"
echo "gate_v = $&gate_v"
.endc
.end
