* linear stand-in for gm_ds in the floor bench: each side a VCCS of the gate voltage,
* offset to the real drain current, with a gate capacitance for the coupling divider
.subckt gm_floor TP TN GSP GSN GWP GWN VSS
GP TP VSS GSP VSS {gm_lin}
GN TN VSS GSN VSS {gm_lin}
IP TP VSS {i_tail - gm_lin*v_gate}
IN TN VSS {i_tail - gm_lin*v_gate}
CGP GSP VSS {c_gate}
CGN GSN VSS {c_gate}
.ends gm_floor
