* Netlist for tests/test_npn_vce.py: a top instance holding a cell with an internal npn13G2 pair, a diode on a
* port, a continuation line, inline comments and a control section that must not count as circuit.
.include cells.spice
V1 vdd 0 3.3
XDUT vdd 0 out top
.control
* a control line that looks like an instance
xq9 a b c d npn13G2
.endc
.end
