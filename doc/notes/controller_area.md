# Area of the lean controller

The controller before the narrow formats took 18102 cells and 221286 um² after the kit's OpenROAD flow, against targets of 4000 cells and 55000 um². A flat Yosys synthesis of it (`synth -flatten`, `abc -liberty` on the kit's typical Liberty) gave 12384 cells and 144640 um². With its tables replaced by a stub the rest still took 8137 cells and 112066 um², 785 of them flip-flops (38500 um²), so the datapath had to shrink as well as the tables. A table of 128 words of 79 bits alone synthesised to 1275 cells and 11800 um².

The lean controller narrows every format (18-bit operands, M with 16 fraction bits, V with 4 fraction bits below a code LSB), stores each table field as an unsigned word above its smallest value (91 bits a word over seven fields), reads one field at a time, finds the temperature bin by a binary search of five probes, and shares one adder among every sum and division step beside one radix-8 Booth multiplier (controller description, sections 1 and 3). It has 300 flip-flops, 50 of them in the ring domains.

Three attempts were made on the flow's figures, each a whole `make flow` run with both Liberty corners timed. They are listed in the following table.

| Attempt | Change | Cells | Cell area | Slack, setup slow | Flow CPU s |
|---|---|---|---|---|---|
| 1, committed | lean datapath and table words, ABC's area script | 6113 | 69704 um² | 0.062 ns | 884 |
| 2 | attempt 1 with 50% utilisation, density 0.68, clock buffers every 200 um and repair margins of 0.02 ns | 6064 | 67986 um² | -0.084 ns | 773 |
| 3 | attempt 1 with slope and curve at 2^-15 V and R1slope at 2^-11 per V (88-bit words) | 6092 | 68267 um² | 0.033 ns | 573 |
| 3 and 2 | attempt 3 with 50% utilisation, density 0.68 and no dummy loads in the clock tree | 6055 | 67888 um² | 0.034 ns | 681 |
| 3 and 2, flat | the same with the hierarchy flattened | 5738 | 65500 um² | -0.488 ns | 663 |

Every run had zero violations, and every hold slack was positive. The flattened run lost its setup slack on the 2.5 ns ring counters, as the flow description (section 2) explains. In the flow's synthesis of attempt 1 the top level with the table ROM takes about 51000 of 66202 um² (the ROM alone about 18100 um²), the multiplier 6519 and the adder 3901, and the flow adds 129 clock buffers (5655 um²) and 523 repair buffers (4003 um²). The kit's synthesis has no ripple-carry adder map and the library no full-adder cell, so the adders stay parallel-prefix, and the platform places no tap cells.

The best figures, 6055 cells and 67888 um², save about 1% over attempt 1, so attempt 1 stays committed, and both rows stand in signoff/pending. Meeting them needs a table of less content (fewer temperature bins, or coefficients over temperature fitted by the generator in place of sixteen bins) or fewer registers, and the accuracy rows must then be rerun on the population.
