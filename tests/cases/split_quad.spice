* A stand-in for the mixer's core, for the IM3 split study's tests: two tail currents, the
* quad's four switches and the loads. Test input written for tests/test_split.py.
.subckt mixer IFP IFN GLP GLN
RLP VDDL IFP 1k
RLN VDDL IFN 1k
VDDL VDDL 0 1.2
ITP TP 0 300u
ITN TN 0 100u
XQPP IFP GLP TP 0 sg13_lv_nmos w=24u l=0.13u ng=8
XQPN IFN GLN TP 0 sg13_lv_nmos w=24u l=0.13u ng=8
XQNP IFP GLN TN 0 sg13_lv_nmos w=24u l=0.13u ng=8
XQNN IFN GLP TN 0 sg13_lv_nmos w=24u l=0.13u ng=8
.ends
