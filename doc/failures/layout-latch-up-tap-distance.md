# Load transistors out of latch-up reach

The first ota1 layout had one n-tap strip along the top of each PMOS row. The load row holds XMLOADP and XMLOADN as six fingers of 20 um each, so the lower end of every finger lay about 21 um from the tap, and Magic's full rules reported 14 violations of LU.3 (P-diffusion within 15 um of an N-tap). The KLayout deck does not check this rule.

Rows taller than 12 um now get a second tap strip below the devices, under the drain and source bars, and the row's n-well is drawn down over it. The first try of that strip left it outside the n-well, which Magic reported as diff/tap.10 (N-well overlap of N-tap).
