# The default solver is nine times slower at ss_cold

A 150 ns standalone run of the synthesised logic (reset, one write, one read) took about 90 CPU-seconds at tt and 714 CPU-seconds at ss_cold (1.08 V, -40 C). In a 40 ns run at each corner, the time points and Newton iterations were the same (about 430 and 970), while ngspice's statistics put 177 of 224 seconds at ss_cold into matrix factoring, against 2 of 21 seconds at tt. We think the tiny conductances of cold off devices give the default SPARSE solver small pivots that it keeps replacing, but we have not confirmed it.

With `.option klu` the ss_cold run takes 85 CPU-seconds, and every figure that it prints agrees with the SPARSE run to all printed digits. Whole-macro decks should set `.option klu` for transient runs. KLU must not be used for .noise.
