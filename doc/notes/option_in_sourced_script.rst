Temperature option inside a sourced script
==========================================

The bank and rout benches trim as the tester does, at 27 C and 1.2 V of the corner's process, and
then run at the corner's own temperature and supply. The first version put ``option temp=27`` in a
shared script that the decks sourced. The rout bench at ss_1v08_m20c printed a trimmed code, but its
log showed every analysis at -20 C: ngspice ignores ``option`` inside a sourced script, and the same
command typed in the deck's own control block works. A four-line test deck showed both cases.

The temperature commands now stand in each deck's control block, and only the trim search itself is
sourced. The log of each run lists the analyses at 27 C followed by those at the corner's
temperature, and the benches print run_temp.
