* la_chain
.subckt la_chain inp inn outp outn vcc vss bias

* gain cells
X1 inp inn s1p s1n vcc vss bias ch_cell
X2 s1p s1n s2p s2n vcc vss bias ch_cell
X3 s2p s2n s3p s3n vcc vss bias ch_cell
X4 s3p s3n s4p s4n vcc vss bias ch_cell

* driver to the samplers
X5 s4p s4n outp outn vcc vss bias la_driver

* wires between cells
XW1P s1p vss cparasitic c=5f ; 25 um abutted run
XW1N s1n vss cparasitic c=5f ; 25 um abutted run
XW2P s2p vss cparasitic c=5f ; 25 um abutted run
XW2N s2n vss cparasitic c=5f ; 25 um abutted run
XW3P s3p vss cparasitic c=5f ; 25 um abutted run
XW3N s3n vss cparasitic c=5f ; 25 um abutted run
XW4P s4p vss cparasitic c=8f ; 40 um into the wider driver
XW4N s4n vss cparasitic c=8f ; 40 um into the wider driver

.ends la_chain
