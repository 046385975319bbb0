Bus writes lost at reset release
================================

The first cold starts of the co-simulation top ignored the ratio they were given. With +cal=1 +n_int=9 +n_frac=39322 the search chose band 12, the band for N = 12, where band 20 was expected, and with +n_int=20 calibration ran to the lock time-out instead of failing on band 0 (cosim_tb, behavioural oscillator). The top began its register writes on the first reference edge after rst_n rose, but the core releases its reference-domain reset through a two-flop synchroniser, so the writes of RATIO_INT and RATIO_FRAC landed while the register block was still in reset and the reset ratio of 12 stayed.

The co-simulation top now waits four reference cycles after reset before its first write, and the register map tells you to leave at least two. cosim_tb checks the band chosen at N = 12 and N = 9.6 and the band-0 failure at N = 20.
