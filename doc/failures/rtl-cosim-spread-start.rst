Spread start in the co-simulation top
=====================================

With +spread=1 and +spread_start=0 the profile started 70 divided-clock cycles after reset release instead of at once (cosim_tb, reference and divided clocks near 250 MHz). The co-simulation top loads the table through the write port, one entry per reference cycle, and the table is cleared by reset, so it cannot be loaded before reset is released. The enable is held until the load is done.

Spread therefore starts at the later of +spread_start and the end of the table load, plus the enable synchroniser. The co-simulation top now writes the table over the register bus, starting four reference cycles after reset release, so the load ends about 72 reference cycles after the release. The cosim testbench checks that bound. When the start time matters, set +spread_start beyond the load (more than 264 divided-clock cycles covers a divided clock of up to 1 GHz).
