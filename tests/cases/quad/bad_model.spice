* Quad finder fixture: a quad finger whose model field holds a parameter
.subckt gm_bad v1p v1n v2p v2n outp outn vra vdd vss
X1 outn v1p va vss w=9.5 l=12
.ends gm_bad
