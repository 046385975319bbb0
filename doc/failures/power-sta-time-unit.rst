Time unit of the logic's power report
=====================================

The first OpenSTA power report of the synthesised logic gave 415 mW, almost all of it internal power of the flip-flops (power bench, logic estimate at TT). The clocks had been created with a period of 4, meant as ns, but OpenSTA takes its command units from the first Liberty file it reads, and the kit's Liberty files give time in ps. Both clocks therefore ran at 250 GHz.

The power script now sets the command units to ns before it creates the clocks, and prints the clock periods beside the report. With that change the same netlist and toggles gave 0.446 mW. That run still read the share of time high as zero for all but the first bit of each bus, an error of the VCD reader that its test now covers, and with every bit read right and the unknown values that Icarus writes at $dumpoff left out, the estimate is 0.635 mW.
