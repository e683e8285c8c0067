# XOR of library cells against the kit standard cells

Written by `python -m verify.xor` (do not edit). Layers XORed: Activ, GatPoly, Metal1 (merged). Kit: 84 cells of `sg13g2_stdcell` (sizes from its LEF).

Same-size pairs (width and height equal): 0. Our row is 5.04 um high, the kit's 3.78 um, so every cell is also compared with every kit cell at aligned origins and with aligned top edges; the smallest XOR area over all kit cells and both alignments is below. A cell equal to a kit cell would show 0.

| cell | size (um) | smallest XOR (um^2) | kit cell | alignment | Activ / GatPoly / Metal1 | XOR vs nearest kit cell (origin) | equal? |
|---|---|---|---|---|---|---|---|
| lhc_fill_1 | 0.48 x 5.04 | 4.066 | sg13g2_fill_1 | origin | 3.36 / 0.24 / 0.46 | sg13g2_fill_1: 4.07 | no |
| lhc_fill_2 | 0.96 x 5.04 | 4.828 | sg13g2_fill_1 | top | 3.66 / 0.24 / 0.92 | sg13g2_fill_2: 5.79 | no |
| lhc_fill_4 | 1.92 x 5.04 | 7.266 | sg13g2_fill_1 | top | 4.81 / 0.24 / 2.21 | sg13g2_fill_4: 10.54 | no |
| lhc_fill_1_vddl | 0.48 x 5.04 | 4.691 | sg13g2_fill_1 | origin | 3.36 / 0.24 / 1.09 | sg13g2_fill_1: 4.69 | no |
| lhc_fill_2_vddl | 0.96 x 5.04 | 5.637 | sg13g2_fill_1 | top | 3.66 / 0.24 / 1.73 | sg13g2_fill_2: 6.42 | no |
| lhc_fill_4_vddl | 1.92 x 5.04 | 8.076 | sg13g2_fill_1 | top | 4.81 / 0.24 / 3.02 | sg13g2_fill_4: 11.16 | no |
| lhc_inv_1 | 1.92 x 5.04 | 9.882 | sg13g2_inv_1 | origin | 5.81 / 0.70 / 3.37 | sg13g2_inv_1: 9.88 | no |
| lhc_inv_2 | 2.4 x 5.04 | 12.798 | sg13g2_nor2_1 | origin | 6.86 / 1.36 / 4.57 | sg13g2_inv_2: 13.56 | no |
| lhc_inv_4 | 3.36 x 5.04 | 18.425 | sg13g2_nor3_1 | top | 9.11 / 2.71 / 6.61 | sg13g2_inv_4: 20.72 | no |
| lhc_inv_1_vdd | 1.92 x 5.04 | 9.062 | sg13g2_inv_1 | top | 5.64 / 0.75 / 2.67 | sg13g2_inv_1: 9.20 | no |

Minimum over the library: 4.066 um^2. Run time 0.5 s.
