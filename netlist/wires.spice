* ============================================================================
* wires.spice  Estimated wire loads of the loop's nets
* ============================================================================

.subckt wires x1p x1n x2p x2n vp vn g1p g1n g3p g3n bs db vss
CW1P  x1p vss 8f
CW1N  x1n vss 8f
CW2P  x2p vss 8f
CW2N  x2n vss 8f
CWVP  vp  vss 6f
CWVN  vn  vss 6f
CWG1P g1p vss 5f
CWG1N g1n vss 5f
CWG3P g3p vss 5f
CWG3N g3n vss 5f
CWBS  bs  vss 10f
CWDB  db  vss 10f
.ends wires
