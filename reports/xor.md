# XOR of library cells against the kit standard cells

Written by `python -m verify.xor` (do not edit). Layers XORed: Activ, GatPoly, Metal1 (merged). Kit: 84 cells of `sg13g2_stdcell` (sizes from its LEF).

Same-size pairs (width and height equal): 0. Our row is 5.04 um high, the kit's 3.78 um, so every cell is also compared with every kit cell at aligned origins and with aligned top edges; the smallest XOR area over all kit cells and both alignments is below. A cell equal to a kit cell would show 0.

| cell | size (um) | smallest XOR (um^2) | kit cell | alignment | Activ / GatPoly / Metal1 | XOR vs nearest kit cell (origin) | equal? |
|---|---|---|---|---|---|---|---|
| lhc_aoi21_1 | 3.36 x 5.04 | 16.607 | sg13g2_a21oi_1 | top | 8.40 / 2.36 / 5.85 | sg13g2_a21oi_1: 17.62 | no |
| lhc_buf_2 | 3.36 x 5.04 | 17.307 | sg13g2_nor3_1 | top | 9.18 / 2.35 / 5.78 | sg13g2_buf_2: 19.11 | no |
| lhc_buf_2_vddl | 3.36 x 5.04 | 18.104 | sg13g2_nor3_1 | top | 9.18 / 2.35 / 6.57 | sg13g2_buf_2: 19.78 | no |
| lhc_dfrn_1 | 16.32 x 5.04 | 77.425 | sg13g2_antennanp | top | 37.03 / 6.29 / 34.11 | sg13g2_dfrbp_1: 91.58 | no |
| lhc_fill_1 | 0.48 x 5.04 | 4.066 | sg13g2_fill_1 | origin | 3.36 / 0.24 / 0.46 | sg13g2_fill_1: 4.07 | no |
| lhc_fill_2 | 0.96 x 5.04 | 4.828 | sg13g2_fill_1 | top | 3.66 / 0.24 / 0.92 | sg13g2_fill_2: 5.79 | no |
| lhc_fill_4 | 1.92 x 5.04 | 7.266 | sg13g2_fill_1 | top | 4.81 / 0.24 / 2.21 | sg13g2_fill_4: 10.54 | no |
| lhc_fill_1_vddl | 0.48 x 5.04 | 4.691 | sg13g2_fill_1 | origin | 3.36 / 0.24 / 1.09 | sg13g2_fill_1: 4.69 | no |
| lhc_fill_2_vddl | 0.96 x 5.04 | 5.637 | sg13g2_fill_1 | top | 3.66 / 0.24 / 1.73 | sg13g2_fill_2: 6.42 | no |
| lhc_fill_4_vddl | 1.92 x 5.04 | 8.076 | sg13g2_fill_1 | top | 4.81 / 0.24 / 3.02 | sg13g2_fill_4: 11.16 | no |
| lhc_header_1 | 53.76 x 10.08 | 517.138 | sg13g2_fill_1 | origin | 239.50 / 152.85 / 124.79 | - | no |
| lhc_inv_1 | 1.92 x 5.04 | 9.882 | sg13g2_inv_1 | origin | 5.81 / 0.70 / 3.37 | sg13g2_inv_1: 9.88 | no |
| lhc_inv_2 | 2.4 x 5.04 | 12.798 | sg13g2_nor2_1 | origin | 6.86 / 1.36 / 4.57 | sg13g2_inv_2: 13.56 | no |
| lhc_inv_4 | 3.36 x 5.04 | 18.425 | sg13g2_nor3_1 | top | 9.11 / 2.71 / 6.61 | sg13g2_inv_4: 20.72 | no |
| lhc_inv_1_vdd | 1.92 x 5.04 | 9.062 | sg13g2_inv_1 | top | 5.64 / 0.75 / 2.67 | sg13g2_inv_1: 9.20 | no |
| lhc_lsconv_1 | 9.6 x 5.04 | 38.120 | sg13g2_inv_1 | top | 19.38 / 2.90 / 15.84 | - | no |
| lhc_lsconv_1_hv | 11.52 x 5.04 | 42.045 | sg13g2_antennanp | top | 19.05 / 5.39 / 17.61 | - | no |
| lhc_nand2en_1 | 2.88 x 5.04 | 14.557 | sg13g2_nand2_1 | top | 7.34 / 1.89 / 5.34 | sg13g2_nand2_1: 14.73 | no |
| lhc_nand2en_1_vdd | 2.88 x 5.04 | 13.678 | sg13g2_nand2_1 | top | 7.34 / 1.89 / 4.46 | sg13g2_nand2_1: 14.08 | no |
| lhc_nand2en_1_hv | 3.36 x 5.04 | 16.774 | sg13g2_fill_1 | origin | 7.95 / 2.81 / 6.02 | sg13g2_nand2_1: 18.49 | no |
| lhc_nor2_1 | 2.88 x 5.04 | 13.381 | sg13g2_nor2_1 | origin | 7.44 / 1.65 / 4.29 | sg13g2_nor2_1: 13.38 | no |
| lhc_tap | 0.48 x 5.04 | 4.488 | sg13g2_fill_1 | origin | 3.36 / 0.24 / 0.88 | - | no |
| lhc_tap_vddl | 0.48 x 5.04 | 4.945 | sg13g2_fill_1 | origin | 3.36 / 0.24 / 1.34 | - | no |
| lhc_tiehi | 1.92 x 5.04 | 9.181 | sg13g2_inv_1 | top | 5.64 / 0.75 / 2.79 | sg13g2_tiehi: 11.91 | no |
| lhc_tielo | 1.92 x 5.04 | 9.208 | sg13g2_inv_1 | top | 5.64 / 0.75 / 2.82 | sg13g2_tielo: 11.42 | no |

Minimum over the library: 4.066 um^2. Run time 1.5 s.
