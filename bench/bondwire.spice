* bond wire, 1 nH at Q 30 for 2.4 GHz: every pad of the test package
.subckt bondwire pad board
lwire pad mid 1n
rwire mid board 0.5
.ends
