# Device fits

These fits were made by `make fits` (`mamlog fit`) from the sweeps of commit c132ba2 with uncommitted changes, and the table is generated from `models/fits.toml`, which holds every coefficient. The ngspice runs of that target took 80 s of CPU.
Each fit is K times the product of its variables to their exponents, in the units shown, least squares in log space. Each varactor fit takes V_GS + 3 V in place of V_GS, and the C-V curve is fitted in pieces of V_GS. The errors are relative, over the fitted points, and the worst point is given in the order of the variables.

| Fit | Unit | K | Exponents | Range | Points | Max error | RMS error | Worst point |
|---|---|---|---|---|---|---|---|---|
| npn13G2.gm.tt | S | 2.36 | 0.307, 0.712, -0.006 | emitters 3 to 10, ic 0.0008 to 0.003 A, vce 0.3 to 1.1 V | 100 | 12.0% | 4.5% | 3, 0.003, 0.3 |
| npn13G2.c_be.tt | F | 4.215e-14 | 0.713, 0.270, -0.047 | emitters 3 to 10, ic 0.0008 to 0.003 A, vce 0.3 to 1.1 V | 100 | 5.6% | 1.5% | 3, 0.003, 0.3 |
| npn13G2.c_bc.tt | F | 2.196e-15 | 0.975, 0.023, -0.191 | emitters 3 to 10, ic 0.0008 to 0.003 A, vce 0.3 to 1.1 V | 100 | 7.3% | 1.9% | 3, 0.003, 0.3 |
| npn13G2.r_b.tt | ohm | 98.2 | -1.009, 0.043, 0.025 | emitters 3 to 10, ic 0.0008 to 0.003 A, vce 0.3 to 1.1 V | 100 | 2.3% | 0.6% | 3, 0.003, 0.3 |
| npn13G2.v_be.tt | V | 1.181 | -0.045, 0.044, -0.003 | emitters 3 to 10, ic 0.0008 to 0.003 A, vce 0.3 to 1.1 V | 100 | 0.9% | 0.3% | 3, 0.003, 0.3 |
| npn13G2.gm.ss_cold | S | 1.104 | 0.413, 0.609, -0.005 | emitters 3 to 10, ic 0.0008 to 0.003 A, vce 0.3 to 1.1 V | 100 | 13.4% | 5.3% | 10, 0.0008, 0.3 |
| npn13G2.c_be.ss_cold | F | 2.343e-14 | 0.795, 0.192, -0.043 | emitters 3 to 10, ic 0.0008 to 0.003 A, vce 0.3 to 1.1 V | 100 | 3.4% | 0.9% | 3, 0.003, 0.3 |
| npn13G2.c_bc.ss_cold | F | 2.29e-15 | 0.980, 0.019, -0.153 | emitters 3 to 10, ic 0.0008 to 0.003 A, vce 0.3 to 1.1 V | 100 | 5.8% | 1.3% | 3, 0.003, 0.3 |
| npn13G2.r_b.ss_cold | ohm | 78.77 | -0.975, 0.006, 0.024 | emitters 3 to 10, ic 0.0008 to 0.003 A, vce 0.3 to 1.1 V | 100 | 2.3% | 0.6% | 3, 0.003, 0.3 |
| npn13G2.v_be.ss_cold | V | 1.21 | -0.039, 0.037, -0.003 | emitters 3 to 10, ic 0.0008 to 0.003 A, vce 0.3 to 1.1 V | 100 | 1.1% | 0.3% | 3, 0.003, 0.3 |
| npn13G2.gm.ss_hot | S | 1.98 | 0.306, 0.713, -0.003 | emitters 3 to 10, ic 0.0008 to 0.003 A, vce 0.3 to 1.1 V | 100 | 14.9% | 4.6% | 3, 0.003, 0.3 |
| npn13G2.c_be.ss_hot | F | 4.559e-14 | 0.716, 0.266, -0.069 | emitters 3 to 10, ic 0.0008 to 0.003 A, vce 0.3 to 1.1 V | 100 | 9.4% | 2.1% | 3, 0.003, 0.3 |
| npn13G2.c_bc.ss_hot | F | 2.759e-15 | 0.957, 0.039, -0.275 | emitters 3 to 10, ic 0.0008 to 0.003 A, vce 0.3 to 1.1 V | 100 | 12.1% | 3.1% | 3, 0.003, 0.3 |
| npn13G2.r_b.ss_hot | ohm | 216.8 | -1.082, 0.104, 0.058 | emitters 3 to 10, ic 0.0008 to 0.003 A, vce 0.3 to 1.1 V | 100 | 14.4% | 3.1% | 3, 0.003, 1.1 |
| npn13G2.v_be.ss_hot | V | 1.24 | -0.058, 0.056, -0.003 | emitters 3 to 10, ic 0.0008 to 0.003 A, vce 0.3 to 1.1 V | 100 | 1.1% | 0.3% | 3, 0.003, 0.3 |
| npn13G2.gm.ff_hot | S | 3.981 | 0.230, 0.785, -0.006 | emitters 3 to 10, ic 0.0008 to 0.003 A, vce 0.3 to 1.1 V | 100 | 10.1% | 3.7% | 3, 0.003, 0.3 |
| npn13G2.c_be.ff_hot | F | 6.182e-14 | 0.649, 0.329, -0.050 | emitters 3 to 10, ic 0.0008 to 0.003 A, vce 0.3 to 1.1 V | 100 | 7.9% | 2.2% | 3, 0.003, 0.3 |
| npn13G2.c_bc.ff_hot | F | 2.109e-15 | 0.969, 0.029, -0.236 | emitters 3 to 10, ic 0.0008 to 0.003 A, vce 0.3 to 1.1 V | 100 | 8.5% | 2.6% | 3, 0.003, 0.3 |
| npn13G2.r_b.ff_hot | ohm | 99.55 | -1.025, 0.062, 0.019 | emitters 3 to 10, ic 0.0008 to 0.003 A, vce 0.3 to 1.1 V | 100 | 2.6% | 0.6% | 3, 0.003, 0.3 |
| npn13G2.v_be.ff_hot | V | 1.16 | -0.052, 0.051, -0.003 | emitters 3 to 10, ic 0.0008 to 0.003 A, vce 0.3 to 1.1 V | 100 | 0.7% | 0.2% | 3, 0.003, 0.3 |
| sg13_lv_nmos.gm.tt | S | 0.1027 | 0.999, 0.557, 0.185 | width 10 to 160 um, density 1e-05 to 6e-05 A/um, vds 0.1 to 0.5 V | 120 | 29.7% | 9.2% | 160, 6e-05, 0.1 |
| sg13_lv_nmos.g_ds.tt | S | 0.1001 | 1.008, 0.926, -1.339 | width 10 to 160 um, density 1e-05 to 6e-05 A/um, vds 0.1 to 0.5 V | 120 | 39.0% | 23.1% | 40, 1.4e-05, 0.2 |
| sg13_lv_nmos.c_gs.tt | F | 2.544e-15 | 0.900, 0.068, -0.001 | width 10 to 160 um, density 1e-05 to 6e-05 A/um, vds 0.1 to 0.5 V | 120 | 19.8% | 9.4% | 20, 6e-05, 0.1 |
| sg13_lv_nmos.c_gd.tt | F | 9.488e-16 | 0.968, 0.071, -0.193 | width 10 to 160 um, density 1e-05 to 6e-05 A/um, vds 0.1 to 0.5 V | 120 | 21.8% | 5.1% | 10, 6e-05, 0.1 |
| sg13_lv_nmos.r_g.tt | ohm | 66.19 | -0.149, -0.023, 0.013 | width 10 to 160 um, density 1e-05 to 6e-05 A/um, vds 0.1 to 0.5 V | 120 | 13.5% | 6.4% | 10, 1e-05, 0.5 |
| sg13_lv_nmos.v_gs.tt | V | 3.807 | -0.000, 0.170, -0.061 | width 10 to 160 um, density 1e-05 to 6e-05 A/um, vds 0.1 to 0.5 V | 120 | 4.8% | 1.4% | 160, 6e-05, 0.1 |
| sg13_lv_nmos.gm.ss_cold | S | 0.09459 | 0.999, 0.544, 0.176 | width 10 to 160 um, density 1e-05 to 6e-05 A/um, vds 0.1 to 0.5 V | 120 | 23.9% | 7.7% | 160, 6e-05, 0.1 |
| sg13_lv_nmos.g_ds.ss_cold | S | 0.1136 | 1.010, 0.959, -1.390 | width 10 to 160 um, density 1e-05 to 6e-05 A/um, vds 0.1 to 0.5 V | 120 | 43.4% | 24.7% | 40, 1.4e-05, 0.2 |
| sg13_lv_nmos.c_gs.ss_cold | F | 2.204e-15 | 0.895, 0.051, 0.008 | width 10 to 160 um, density 1e-05 to 6e-05 A/um, vds 0.1 to 0.5 V | 120 | 20.3% | 9.8% | 20, 6e-05, 0.1 |
| sg13_lv_nmos.c_gd.ss_cold | F | 9.015e-16 | 0.967, 0.068, -0.191 | width 10 to 160 um, density 1e-05 to 6e-05 A/um, vds 0.1 to 0.5 V | 120 | 21.6% | 5.2% | 10, 6e-05, 0.1 |
| sg13_lv_nmos.r_g.ss_cold | ohm | 65.47 | -0.153, -0.026, 0.013 | width 10 to 160 um, density 1e-05 to 6e-05 A/um, vds 0.1 to 0.5 V | 120 | 14.8% | 6.7% | 10, 1e-05, 0.5 |
| sg13_lv_nmos.v_gs.ss_cold | V | 3.24 | -0.000, 0.143, -0.045 | width 10 to 160 um, density 1e-05 to 6e-05 A/um, vds 0.1 to 0.5 V | 120 | 4.2% | 1.2% | 80, 6e-05, 0.1 |
| sg13_lv_nmos.gm.ss_hot | S | 0.06763 | 0.999, 0.524, 0.201 | width 10 to 160 um, density 1e-05 to 6e-05 A/um, vds 0.1 to 0.5 V | 120 | 31.6% | 9.7% | 160, 6e-05, 0.1 |
| sg13_lv_nmos.g_ds.ss_hot | S | 0.08773 | 1.007, 0.916, -1.365 | width 10 to 160 um, density 1e-05 to 6e-05 A/um, vds 0.1 to 0.5 V | 120 | 38.2% | 22.7% | 160, 1e-05, 0.5 |
| sg13_lv_nmos.c_gs.ss_hot | F | 2.68e-15 | 0.899, 0.077, 0.002 | width 10 to 160 um, density 1e-05 to 6e-05 A/um, vds 0.1 to 0.5 V | 120 | 20.3% | 9.4% | 20, 6e-05, 0.1 |
| sg13_lv_nmos.c_gd.ss_hot | F | 9.223e-16 | 0.966, 0.073, -0.197 | width 10 to 160 um, density 1e-05 to 6e-05 A/um, vds 0.1 to 0.5 V | 120 | 21.9% | 5.2% | 10, 6e-05, 0.1 |
| sg13_lv_nmos.r_g.ss_hot | ohm | 67.29 | -0.150, -0.022, 0.013 | width 10 to 160 um, density 1e-05 to 6e-05 A/um, vds 0.1 to 0.5 V | 120 | 13.3% | 6.5% | 10, 1e-05, 0.5 |
| sg13_lv_nmos.v_gs.ss_hot | V | 4.226 | -0.000, 0.176, -0.066 | width 10 to 160 um, density 1e-05 to 6e-05 A/um, vds 0.1 to 0.5 V | 120 | 5.5% | 1.6% | 80, 6e-05, 0.1 |
| sg13_lv_nmos.gm.ff_hot | S | 0.08794 | 0.999, 0.546, 0.214 | width 10 to 160 um, density 1e-05 to 6e-05 A/um, vds 0.1 to 0.5 V | 120 | 37.0% | 11.0% | 160, 6e-05, 0.1 |
| sg13_lv_nmos.g_ds.ff_hot | S | 0.1151 | 1.006, 0.931, -1.340 | width 10 to 160 um, density 1e-05 to 6e-05 A/um, vds 0.1 to 0.5 V | 120 | 37.1% | 21.7% | 160, 1e-05, 0.5 |
| sg13_lv_nmos.c_gs.ff_hot | F | 2.813e-15 | 0.903, 0.080, -0.007 | width 10 to 160 um, density 1e-05 to 6e-05 A/um, vds 0.1 to 0.5 V | 120 | 19.3% | 9.1% | 20, 6e-05, 0.1 |
| sg13_lv_nmos.c_gd.ff_hot | F | 1.017e-15 | 0.967, 0.077, -0.200 | width 10 to 160 um, density 1e-05 to 6e-05 A/um, vds 0.1 to 0.5 V | 120 | 22.0% | 5.2% | 10, 6e-05, 0.1 |
| sg13_lv_nmos.r_g.ff_hot | ohm | 66.61 | -0.147, -0.022, 0.012 | width 10 to 160 um, density 1e-05 to 6e-05 A/um, vds 0.1 to 0.5 V | 120 | 12.6% | 6.3% | 10, 1e-05, 0.5 |
| sg13_lv_nmos.v_gs.ff_hot | V | 4.875 | -0.000, 0.208, -0.083 | width 10 to 160 um, density 1e-05 to 6e-05 A/um, vds 0.1 to 0.5 V | 120 | 6.2% | 1.7% | 20, 6e-05, 0.1 |
| sg13_hv_nmos.gm.tt | S | 0.03979 | 0.993, 0.547, 0.066 | width 20 to 400 um, density 3e-06 to 2.4e-05 A/um, vds 0.3 to 1.2 V | 120 | 13.0% | 3.3% | 400, 2.4e-05, 0.3 |
| sg13_hv_nmos.g_ds.tt | S | 0.02705 | 1.071, 0.841, -0.795 | width 20 to 400 um, density 3e-06 to 2.4e-05 A/um, vds 0.3 to 1.2 V | 120 | 55.4% | 23.1% | 20, 2.4e-05, 0.3 |
| sg13_hv_nmos.c_gs.tt | F | 4.369e-15 | 0.944, 0.074, -0.014 | width 20 to 400 um, density 3e-06 to 2.4e-05 A/um, vds 0.3 to 1.2 V | 120 | 4.2% | 1.7% | 50, 2.4e-05, 0.3 |
| sg13_hv_nmos.c_gd.tt | F | 1.461e-15 | 0.824, 0.063, -0.189 | width 20 to 400 um, density 3e-06 to 2.4e-05 A/um, vds 0.3 to 1.2 V | 120 | 27.6% | 8.8% | 400, 2.4e-05, 0.3 |
| sg13_hv_nmos.r_g.tt | ohm | 52.63 | -0.238, -0.092, 0.023 | width 20 to 400 um, density 3e-06 to 2.4e-05 A/um, vds 0.3 to 1.2 V | 120 | 13.3% | 6.3% | 20, 3e-06, 0.3 |
| sg13_hv_nmos.v_gs.tt | V | 4.705 | -0.000, 0.132, -0.024 | width 20 to 400 um, density 3e-06 to 2.4e-05 A/um, vds 0.3 to 1.2 V | 120 | 2.1% | 0.9% | 200, 2.4e-05, 0.3 |
| sg13_hv_nmos.gm.ss_cold | S | 0.04259 | 0.993, 0.545, 0.047 | width 20 to 400 um, density 3e-06 to 2.4e-05 A/um, vds 0.3 to 1.2 V | 120 | 9.6% | 2.5% | 400, 2.4e-05, 0.3 |
| sg13_hv_nmos.g_ds.ss_cold | S | 0.01353 | 1.074, 0.777, -0.661 | width 20 to 400 um, density 3e-06 to 2.4e-05 A/um, vds 0.3 to 1.2 V | 120 | 52.4% | 20.4% | 20, 2.4e-05, 0.3 |
| sg13_hv_nmos.c_gs.ss_cold | F | 4.264e-15 | 0.944, 0.072, -0.012 | width 20 to 400 um, density 3e-06 to 2.4e-05 A/um, vds 0.3 to 1.2 V | 120 | 3.9% | 1.7% | 50, 2.4e-05, 0.3 |
| sg13_hv_nmos.c_gd.ss_cold | F | 1.244e-15 | 0.819, 0.049, -0.157 | width 20 to 400 um, density 3e-06 to 2.4e-05 A/um, vds 0.3 to 1.2 V | 120 | 25.0% | 8.2% | 400, 2.4e-05, 0.3 |
| sg13_hv_nmos.r_g.ss_cold | ohm | 54.43 | -0.237, -0.088, 0.021 | width 20 to 400 um, density 3e-06 to 2.4e-05 A/um, vds 0.3 to 1.2 V | 120 | 13.4% | 6.4% | 20, 3e-06, 0.3 |
| sg13_hv_nmos.v_gs.ss_cold | V | 4 | 0.000, 0.112, -0.020 | width 20 to 400 um, density 3e-06 to 2.4e-05 A/um, vds 0.3 to 1.2 V | 120 | 1.5% | 0.8% | 50, 2.4e-05, 0.3 |
| sg13_hv_nmos.gm.ss_hot | S | 0.02837 | 0.993, 0.530, 0.090 | width 20 to 400 um, density 3e-06 to 2.4e-05 A/um, vds 0.3 to 1.2 V | 120 | 17.3% | 4.4% | 400, 2.4e-05, 0.3 |
| sg13_hv_nmos.g_ds.ss_hot | S | 0.04586 | 1.073, 0.895, -0.969 | width 20 to 400 um, density 3e-06 to 2.4e-05 A/um, vds 0.3 to 1.2 V | 120 | 57.1% | 25.7% | 20, 2.4e-05, 0.3 |
| sg13_hv_nmos.c_gs.ss_hot | F | 4.323e-15 | 0.942, 0.077, -0.012 | width 20 to 400 um, density 3e-06 to 2.4e-05 A/um, vds 0.3 to 1.2 V | 120 | 5.4% | 1.9% | 50, 2.4e-05, 0.3 |
| sg13_hv_nmos.c_gd.ss_hot | F | 1.714e-15 | 0.822, 0.078, -0.224 | width 20 to 400 um, density 3e-06 to 2.4e-05 A/um, vds 0.3 to 1.2 V | 120 | 30.8% | 9.8% | 400, 2.4e-05, 0.3 |
| sg13_hv_nmos.r_g.ss_hot | ohm | 51.66 | -0.243, -0.097, 0.027 | width 20 to 400 um, density 3e-06 to 2.4e-05 A/um, vds 0.3 to 1.2 V | 120 | 13.2% | 6.3% | 20, 3e-06, 0.3 |
| sg13_hv_nmos.v_gs.ss_hot | V | 5.702 | -0.000, 0.143, -0.026 | width 20 to 400 um, density 3e-06 to 2.4e-05 A/um, vds 0.3 to 1.2 V | 120 | 2.8% | 1.1% | 100, 2.4e-05, 0.3 |
| sg13_hv_nmos.gm.ff_hot | S | 0.03615 | 0.993, 0.545, 0.084 | width 20 to 400 um, density 3e-06 to 2.4e-05 A/um, vds 0.3 to 1.2 V | 120 | 16.4% | 4.1% | 400, 2.4e-05, 0.3 |
| sg13_hv_nmos.g_ds.ff_hot | S | 0.04679 | 1.068, 0.893, -0.921 | width 20 to 400 um, density 3e-06 to 2.4e-05 A/um, vds 0.3 to 1.2 V | 120 | 56.4% | 24.9% | 20, 2.4e-05, 0.3 |
| sg13_hv_nmos.c_gs.ff_hot | F | 4.569e-15 | 0.944, 0.077, -0.014 | width 20 to 400 um, density 3e-06 to 2.4e-05 A/um, vds 0.3 to 1.2 V | 120 | 4.6% | 1.7% | 50, 2.4e-05, 0.3 |
| sg13_hv_nmos.c_gd.ff_hot | F | 1.711e-15 | 0.828, 0.076, -0.223 | width 20 to 400 um, density 3e-06 to 2.4e-05 A/um, vds 0.3 to 1.2 V | 120 | 29.6% | 9.3% | 400, 2.4e-05, 0.3 |
| sg13_hv_nmos.r_g.ff_hot | ohm | 51.26 | -0.241, -0.096, 0.025 | width 20 to 400 um, density 3e-06 to 2.4e-05 A/um, vds 0.3 to 1.2 V | 120 | 13.3% | 6.4% | 20, 3e-06, 0.3 |
| sg13_hv_nmos.v_gs.ff_hot | V | 5.794 | 0.000, 0.158, -0.029 | width 20 to 400 um, density 3e-06 to 2.4e-05 A/um, vds 0.3 to 1.2 V | 120 | 2.7% | 1.1% | 20, 2.4e-05, 0.3 |
| varactor.c.tt.vtune0.piece0 | F | 2.989e-14 | 0.443, 0.283, 0.020 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -2 to -1.75 V | 48 | 8.4% | 4.0% | 80, 0.45, -1.75 |
| varactor.c.tt.vtune0.piece1 | F | 2.829e-14 | 0.452, 0.277, 0.022 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.75 to -1.5 V | 48 | 8.2% | 3.9% | 80, 0.45, -1.5 |
| varactor.c.tt.vtune0.piece2 | F | 2.651e-14 | 0.464, 0.269, 0.014 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.5 to -1.25 V | 48 | 8.1% | 3.9% | 80, 0.45, -1.25 |
| varactor.c.tt.vtune0.piece3 | F | 2.397e-14 | 0.486, 0.253, -0.042 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.25 to -0.875 V | 64 | 8.9% | 3.8% | 80, 0.45, -0.875 |
| varactor.c.tt.vtune0.piece4 | F | 2.227e-14 | 0.531, 0.216, -0.296 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.875 to -0.625 V | 48 | 9.0% | 3.8% | 80, 0.45, -0.625 |
| varactor.c.tt.vtune0.piece5 | F | 2.303e-14 | 0.612, 0.172, -0.878 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.625 to -0.375 V | 48 | 11.7% | 4.6% | 80, 0.45, -0.375 |
| varactor.c.tt.vtune0.piece6 | F | 1.394e-14 | 0.715, 0.228, -0.902 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.375 to -0.125 V | 48 | 11.2% | 4.1% | 80, 0.45, -0.125 |
| varactor.c.tt.vtune0.piece7 | F | 6.018e-15 | 0.787, 0.317, -0.422 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.125 to 0.25 V | 64 | 9.0% | 3.3% | 640, 0.6, -0.125 |
| varactor.c.tt.vtune0.piece8 | F | 1.946e-15 | 0.827, 0.343, 0.361 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.25 to 0.5 V | 48 | 7.2% | 2.9% | 640, 0.6, 0.375 |
| varactor.c.tt.vtune0.piece9 | F | 1.273e-21 | 0.922, 0.613, 11.479 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.5 to 0.75 V | 48 | 19.2% | 5.9% | 640, 0.6, 0.5 |
| varactor.c.tt.vtune0.piece10 | F | 1.112e-15 | 0.980, 0.880, 1.033 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.75 to 1.38 V | 96 | 4.6% | 2.4% | 320, 0.55, 0.75 |
| varactor.c.tt.vtune0.piece11 | F | 4.032e-15 | 0.983, 0.883, 0.140 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.38 to 2.5 V | 160 | 0.9% | 0.4% | 80, 0.45, 1.88 |
| varactor.r.tt.vtune0.piece0 | ohm | 2670 | -0.458, 0.265, -0.091 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -2 to -1.75 V | 48 | 14.6% | 11.3% | 640, 0.6, -1.75 |
| varactor.r.tt.vtune0.piece1 | ohm | 2779 | -0.463, 0.268, -0.123 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.75 to -1.5 V | 48 | 14.6% | 11.3% | 640, 0.6, -1.5 |
| varactor.r.tt.vtune0.piece2 | ohm | 2908 | -0.468, 0.272, -0.168 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.5 to -1.25 V | 48 | 14.5% | 11.2% | 640, 0.6, -1.25 |
| varactor.r.tt.vtune0.piece3 | ohm | 3128 | -0.469, 0.274, -0.282 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.25 to -0.875 V | 64 | 14.7% | 11.1% | 80, 0.45, -0.875 |
| varactor.r.tt.vtune0.piece4 | ohm | 3860 | -0.456, 0.259, -0.664 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.875 to -0.625 V | 48 | 15.4% | 11.0% | 640, 0.6, -0.875 |
| varactor.r.tt.vtune0.piece5 | ohm | 7203 | -0.410, 0.245, -1.684 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.625 to -0.375 V | 48 | 18.2% | 10.7% | 640, 0.6, -0.625 |
| varactor.r.tt.vtune0.piece6 | ohm | 8035 | -0.330, 0.418, -2.136 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.375 to -0.125 V | 48 | 19.8% | 9.9% | 640, 0.6, -0.375 |
| varactor.r.tt.vtune0.piece7 | ohm | 3007 | -0.259, 0.675, -1.413 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.125 to 0.25 V | 64 | 19.0% | 8.6% | 640, 0.6, -0.125 |
| varactor.r.tt.vtune0.piece8 | ohm | 2571 | -0.226, 0.798, -1.361 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.25 to 0.5 V | 48 | 15.3% | 7.3% | 640, 0.6, 0.25 |
| varactor.r.tt.vtune0.piece9 | ohm | 2.876e+07 | -0.229, 0.627, -8.880 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.5 to 0.75 V | 48 | 15.1% | 6.3% | 640, 0.45, 0.75 |
| varactor.r.tt.vtune0.piece10 | ohm | 1168 | -0.126, 0.163, -1.887 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.75 to 1 V | 48 | 12.4% | 3.8% | 80, 0.6, 0.75 |
| varactor.r.tt.vtune0.piece11 | ohm | 97.33 | -0.078, 0.028, -0.342 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1 to 1.38 V | 64 | 4.8% | 1.7% | 80, 0.6, 1 |
| varactor.r.tt.vtune0.piece12 | ohm | 56.9 | -0.061, -0.018, -0.061 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.38 to 2.5 V | 160 | 2.8% | 1.3% | 80, 0.6, 1.38 |
| varactor.c.tt.vtune1.piece0 | F | 2.791e-14 | 0.451, 0.274, -0.023 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -2 to -1.75 V | 48 | 9.5% | 4.2% | 80, 0.45, -1.75 |
| varactor.c.tt.vtune1.piece1 | F | 2.409e-14 | 0.479, 0.251, -0.110 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.75 to -1.5 V | 48 | 9.9% | 4.1% | 80, 0.45, -1.5 |
| varactor.c.tt.vtune1.piece2 | F | 1.905e-14 | 0.539, 0.201, -0.410 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.5 to -1.25 V | 48 | 11.3% | 4.6% | 80, 0.45, -1.25 |
| varactor.c.tt.vtune1.piece3 | F | 1.136e-14 | 0.669, 0.222, -0.728 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.25 to -0.875 V | 64 | 15.7% | 5.9% | 80, 0.45, -0.875 |
| varactor.c.tt.vtune1.piece4 | F | 5.44e-15 | 0.764, 0.325, -0.346 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.875 to -0.625 V | 48 | 9.1% | 3.6% | 640, 0.6, -0.875 |
| varactor.c.tt.vtune1.piece5 | F | 3.966e-15 | 0.800, 0.352, -0.182 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.625 to -0.375 V | 48 | 7.9% | 3.1% | 640, 0.6, -0.625 |
| varactor.c.tt.vtune1.piece6 | F | 3.264e-15 | 0.822, 0.357, -0.103 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.375 to -0.125 V | 48 | 7.0% | 2.7% | 640, 0.6, -0.375 |
| varactor.c.tt.vtune1.piece7 | F | 2.803e-15 | 0.841, 0.354, -0.058 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.125 to 0.25 V | 64 | 6.6% | 2.4% | 640, 0.6, -0.125 |
| varactor.c.tt.vtune1.piece8 | F | 2.541e-15 | 0.855, 0.347, -0.041 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.25 to 0.5 V | 48 | 5.5% | 2.1% | 640, 0.6, 0.25 |
| varactor.c.tt.vtune1.piece9 | F | 5.722e-18 | 0.884, 0.234, 4.603 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.5 to 0.75 V | 48 | 16.4% | 8.0% | 640, 0.6, 0.625 |
| varactor.c.tt.vtune1.piece10 | F | 3.444e-21 | 0.960, 0.522, 10.128 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.75 to 1 V | 48 | 18.5% | 9.7% | 640, 0.6, 0.75 |
| varactor.c.tt.vtune1.piece11 | F | 1.271e-15 | 0.981, 0.863, 0.917 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1 to 1.38 V | 64 | 1.7% | 0.9% | 80, 0.45, 1.12 |
| varactor.c.tt.vtune1.piece12 | F | 3.868e-15 | 0.983, 0.881, 0.164 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.38 to 2.5 V | 160 | 1.1% | 0.5% | 160, 0.55, 1.38 |
| varactor.r.tt.vtune1.piece0 | ohm | 2458 | -0.442, 0.267, -0.137 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -2 to -1.75 V | 48 | 14.9% | 11.6% | 640, 0.6, -1.75 |
| varactor.r.tt.vtune1.piece1 | ohm | 2479 | -0.438, 0.263, -0.274 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.75 to -1.5 V | 48 | 15.4% | 11.5% | 640, 0.6, -1.75 |
| varactor.r.tt.vtune1.piece2 | ohm | 2590 | -0.415, 0.238, -0.724 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.5 to -1.25 V | 48 | 17.0% | 11.3% | 640, 0.6, -1.5 |
| varactor.r.tt.vtune1.piece3 | ohm | 2851 | -0.334, 0.367, -1.537 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.25 to -0.875 V | 64 | 23.6% | 11.0% | 640, 0.6, -1.25 |
| varactor.r.tt.vtune1.piece4 | ohm | 1742 | -0.256, 0.653, -1.197 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.875 to -0.625 V | 48 | 18.3% | 9.1% | 640, 0.6, -0.875 |
| varactor.r.tt.vtune1.piece5 | ohm | 1279 | -0.222, 0.769, -0.967 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.625 to -0.375 V | 48 | 16.7% | 8.3% | 640, 0.6, -0.625 |
| varactor.r.tt.vtune1.piece6 | ohm | 1026 | -0.198, 0.822, -0.834 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.375 to -0.125 V | 48 | 15.5% | 7.7% | 640, 0.6, -0.375 |
| varactor.r.tt.vtune1.piece7 | ohm | 817.4 | -0.177, 0.850, -0.710 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.125 to 0.25 V | 64 | 14.9% | 7.0% | 640, 0.6, -0.125 |
| varactor.r.tt.vtune1.piece8 | ohm | 666.9 | -0.161, 0.859, -0.605 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.25 to 0.5 V | 48 | 13.2% | 6.5% | 640, 0.6, 0.25 |
| varactor.r.tt.vtune1.piece9 | ohm | 3142 | -0.200, 0.943, -1.622 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.5 to 0.75 V | 48 | 14.5% | 7.2% | 640, 0.6, 0.75 |
| varactor.r.tt.vtune1.piece10 | ohm | 5.315e+06 | -0.207, 0.613, -7.414 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.75 to 1 V | 48 | 19.6% | 8.4% | 640, 0.45, 1 |
| varactor.r.tt.vtune1.piece11 | ohm | 234.7 | -0.097, 0.097, -0.834 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1 to 1.38 V | 64 | 10.2% | 2.7% | 80, 0.6, 1 |
| varactor.r.tt.vtune1.piece12 | ohm | 61.3 | -0.063, -0.008, -0.092 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.38 to 2.5 V | 160 | 4.1% | 1.4% | 80, 0.6, 1.38 |
| varactor.c.tt.vtune2.piece0 | F | 9.046e-15 | 0.629, 0.209, -0.509 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -2 to -1.75 V | 48 | 14.7% | 5.7% | 80, 0.45, -1.75 |
| varactor.c.tt.vtune2.piece1 | F | 5.572e-15 | 0.723, 0.310, -0.354 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.75 to -1.5 V | 48 | 11.0% | 4.4% | 640, 0.6, -1.75 |
| varactor.c.tt.vtune2.piece2 | F | 4.131e-15 | 0.773, 0.365, -0.188 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.5 to -1.25 V | 48 | 9.3% | 3.7% | 640, 0.6, -1.5 |
| varactor.c.tt.vtune2.piece3 | F | 3.272e-15 | 0.807, 0.378, -0.085 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.25 to -0.875 V | 64 | 8.6% | 3.2% | 640, 0.6, -1.25 |
| varactor.c.tt.vtune2.piece4 | F | 2.743e-15 | 0.830, 0.375, -0.017 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.875 to -0.625 V | 48 | 6.9% | 2.7% | 640, 0.6, -0.875 |
| varactor.c.tt.vtune2.piece5 | F | 2.467e-15 | 0.843, 0.368, 0.018 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.625 to -0.375 V | 48 | 6.2% | 2.4% | 640, 0.6, -0.625 |
| varactor.c.tt.vtune2.piece6 | F | 2.276e-15 | 0.853, 0.360, 0.038 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.375 to -0.125 V | 48 | 5.7% | 2.2% | 640, 0.6, -0.375 |
| varactor.c.tt.vtune2.piece7 | F | 2.131e-15 | 0.863, 0.350, 0.042 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.125 to 0.25 V | 64 | 5.4% | 2.0% | 640, 0.6, -0.125 |
| varactor.c.tt.vtune2.piece8 | F | 1.875e-15 | 0.874, 0.326, 0.085 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.25 to 0.75 V | 80 | 4.6% | 1.8% | 640, 0.6, 0.25 |
| varactor.c.tt.vtune2.piece9 | F | 3.629e-23 | 0.928, 0.152, 13.186 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.75 to 1 V | 48 | 18.1% | 8.3% | 640, 0.6, 0.875 |
| varactor.c.tt.vtune2.piece10 | F | 1.649e-16 | 0.980, 0.764, 2.269 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1 to 1.38 V | 64 | 6.2% | 3.3% | 320, 0.6, 1 |
| varactor.c.tt.vtune2.piece11 | F | 3.64e-15 | 0.983, 0.878, 0.199 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.38 to 2.5 V | 160 | 1.4% | 0.6% | 160, 0.55, 1.38 |
| varactor.r.tt.vtune2.piece0 | ohm | 1227 | -0.333, 0.298, -0.899 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -2 to -1.75 V | 48 | 20.1% | 11.0% | 640, 0.6, -2 |
| varactor.r.tt.vtune2.piece1 | ohm | 1003 | -0.267, 0.549, -0.891 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.75 to -1.5 V | 48 | 19.4% | 9.9% | 640, 0.6, -1.75 |
| varactor.r.tt.vtune2.piece2 | ohm | 846.7 | -0.225, 0.729, -0.734 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.5 to -1.25 V | 48 | 17.6% | 8.9% | 640, 0.6, -1.5 |
| varactor.r.tt.vtune2.piece3 | ohm | 731.3 | -0.195, 0.825, -0.657 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.25 to -0.875 V | 64 | 17.0% | 8.1% | 640, 0.6, -1.25 |
| varactor.r.tt.vtune2.piece4 | ohm | 647.5 | -0.173, 0.868, -0.611 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.875 to -0.625 V | 48 | 14.8% | 7.4% | 640, 0.6, -0.875 |
| varactor.r.tt.vtune2.piece5 | ohm | 592.8 | -0.161, 0.881, -0.579 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.625 to -0.375 V | 48 | 13.9% | 6.9% | 640, 0.6, -0.625 |
| varactor.r.tt.vtune2.piece6 | ohm | 542.4 | -0.151, 0.882, -0.543 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.375 to -0.125 V | 48 | 13.1% | 6.5% | 640, 0.6, -0.375 |
| varactor.r.tt.vtune2.piece7 | ohm | 483.3 | -0.140, 0.876, -0.491 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.125 to 0.25 V | 64 | 12.5% | 6.0% | 640, 0.6, -0.125 |
| varactor.r.tt.vtune2.piece8 | ohm | 428.5 | -0.132, 0.865, -0.434 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.25 to 0.5 V | 48 | 11.5% | 5.6% | 640, 0.6, 0.25 |
| varactor.r.tt.vtune2.piece9 | ohm | 377.7 | -0.129, 0.854, -0.350 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.5 to 0.75 V | 48 | 10.5% | 5.2% | 640, 0.6, 0.5 |
| varactor.r.tt.vtune2.piece10 | ohm | 5.625e+05 | -0.208, 0.897, -5.494 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.75 to 1 V | 48 | 20.2% | 9.7% | 80, 0.6, 0.875 |
| varactor.r.tt.vtune2.piece11 | ohm | 2347 | -0.133, 0.272, -2.185 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1 to 1.38 V | 64 | 23.0% | 5.9% | 80, 0.6, 1 |
| varactor.r.tt.vtune2.piece12 | ohm | 83.5 | -0.073, 0.023, -0.243 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.38 to 1.88 V | 80 | 4.7% | 1.6% | 80, 0.6, 1.38 |
| varactor.r.tt.vtune2.piece13 | ohm | 57.79 | -0.061, -0.014, -0.065 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.88 to 2.5 V | 96 | 2.0% | 1.3% | 80, 0.6, 1.88 |
| varactor.c.ss_cold.vtune0.piece0 | F | 2.851e-14 | 0.450, 0.291, 0.020 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -2 to -1.75 V | 48 | 8.5% | 4.0% | 80, 0.45, -1.75 |
| varactor.c.ss_cold.vtune0.piece1 | F | 2.708e-14 | 0.459, 0.284, 0.021 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.75 to -1.5 V | 48 | 8.4% | 4.0% | 80, 0.45, -1.5 |
| varactor.c.ss_cold.vtune0.piece2 | F | 2.546e-14 | 0.470, 0.277, 0.013 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.5 to -1.25 V | 48 | 8.3% | 3.9% | 80, 0.45, -1.25 |
| varactor.c.ss_cold.vtune0.piece3 | F | 2.314e-14 | 0.493, 0.259, -0.059 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.25 to -0.875 V | 64 | 9.2% | 3.8% | 80, 0.45, -0.875 |
| varactor.c.ss_cold.vtune0.piece4 | F | 2.237e-14 | 0.546, 0.208, -0.440 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.875 to -0.625 V | 48 | 9.7% | 4.0% | 80, 0.45, -0.625 |
| varactor.c.ss_cold.vtune0.piece5 | F | 2.221e-14 | 0.645, 0.184, -1.069 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.625 to -0.375 V | 48 | 13.1% | 4.9% | 80, 0.45, -0.375 |
| varactor.c.ss_cold.vtune0.piece6 | F | 1.004e-14 | 0.741, 0.274, -0.728 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.375 to -0.125 V | 48 | 9.9% | 3.7% | 80, 0.45, -0.125 |
| varactor.c.ss_cold.vtune0.piece7 | F | 5.158e-15 | 0.797, 0.336, -0.349 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.125 to 0.25 V | 64 | 8.4% | 3.0% | 640, 0.6, -0.125 |
| varactor.c.ss_cold.vtune0.piece8 | F | 3.797e-15 | 0.827, 0.350, -0.218 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.25 to 0.5 V | 48 | 6.3% | 2.5% | 640, 0.6, 0.25 |
| varactor.c.ss_cold.vtune0.piece9 | F | 1.464e-20 | 0.885, 0.554, 9.511 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.5 to 0.75 V | 48 | 32.3% | 15.4% | 640, 0.6, 0.625 |
| varactor.c.ss_cold.vtune0.piece10 | F | 8.469e-18 | 0.974, 0.901, 4.602 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.75 to 1 V | 48 | 6.8% | 4.2% | 640, 0.6, 0.875 |
| varactor.c.ss_cold.vtune0.piece11 | F | 2.19e-15 | 0.981, 0.891, 0.543 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1 to 1.38 V | 64 | 1.2% | 0.6% | 80, 0.45, 1.12 |
| varactor.c.ss_cold.vtune0.piece12 | F | 4.017e-15 | 0.982, 0.884, 0.125 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.38 to 2.5 V | 160 | 0.9% | 0.5% | 80, 0.45, 1.88 |
| varactor.r.ss_cold.vtune0.piece0 | ohm | 2575 | -0.450, 0.270, -0.087 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -2 to -1.75 V | 48 | 14.5% | 11.2% | 640, 0.6, -1.75 |
| varactor.r.ss_cold.vtune0.piece1 | ohm | 2678 | -0.455, 0.274, -0.119 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.75 to -1.5 V | 48 | 14.5% | 11.1% | 640, 0.6, -1.5 |
| varactor.r.ss_cold.vtune0.piece2 | ohm | 2801 | -0.460, 0.278, -0.164 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.5 to -1.25 V | 48 | 14.4% | 11.1% | 640, 0.6, -1.25 |
| varactor.r.ss_cold.vtune0.piece3 | ohm | 3029 | -0.460, 0.277, -0.295 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.25 to -0.875 V | 64 | 14.6% | 11.0% | 80, 0.45, -0.875 |
| varactor.r.ss_cold.vtune0.piece4 | ohm | 4097 | -0.442, 0.251, -0.849 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.875 to -0.625 V | 48 | 15.8% | 10.8% | 640, 0.6, -0.875 |
| varactor.r.ss_cold.vtune0.piece5 | ohm | 8495 | -0.381, 0.279, -2.053 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.625 to -0.375 V | 48 | 19.6% | 10.6% | 80, 0.45, -0.375 |
| varactor.r.ss_cold.vtune0.piece6 | ohm | 5396 | -0.303, 0.518, -1.867 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.375 to -0.125 V | 48 | 19.0% | 9.5% | 640, 0.6, -0.375 |
| varactor.r.ss_cold.vtune0.piece7 | ohm | 2312 | -0.246, 0.720, -1.235 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.125 to 0.25 V | 64 | 18.0% | 8.3% | 640, 0.6, -0.125 |
| varactor.r.ss_cold.vtune0.piece8 | ohm | 1422 | -0.212, 0.800, -0.933 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.25 to 0.5 V | 48 | 15.0% | 7.5% | 640, 0.6, 0.25 |
| varactor.r.ss_cold.vtune0.piece9 | ohm | 1.224e+06 | -0.232, 0.730, -6.230 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.5 to 0.75 V | 48 | 22.6% | 10.5% | 80, 0.45, 0.5 |
| varactor.r.ss_cold.vtune0.piece10 | ohm | 1.034e+05 | -0.172, 0.260, -4.906 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.75 to 1 V | 48 | 21.2% | 7.7% | 80, 0.6, 0.75 |
| varactor.r.ss_cold.vtune0.piece11 | ohm | 118.2 | -0.079, 0.029, -0.472 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1 to 1.38 V | 64 | 5.9% | 1.9% | 80, 0.6, 1 |
| varactor.r.ss_cold.vtune0.piece12 | ohm | 55.56 | -0.058, -0.023, -0.058 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.38 to 2.5 V | 160 | 2.7% | 1.3% | 80, 0.6, 1.38 |
| varactor.c.ss_cold.vtune1.piece0 | F | 2.69e-14 | 0.457, 0.283, -0.021 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -2 to -1.75 V | 48 | 9.6% | 4.2% | 80, 0.45, -1.75 |
| varactor.c.ss_cold.vtune1.piece1 | F | 2.327e-14 | 0.485, 0.257, -0.124 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.75 to -1.5 V | 48 | 9.9% | 4.2% | 80, 0.45, -1.5 |
| varactor.c.ss_cold.vtune1.piece2 | F | 1.824e-14 | 0.552, 0.198, -0.509 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.5 to -1.25 V | 48 | 11.9% | 4.9% | 80, 0.45, -1.25 |
| varactor.c.ss_cold.vtune1.piece3 | F | 1.009e-14 | 0.686, 0.244, -0.714 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.25 to -0.875 V | 64 | 14.6% | 5.7% | 80, 0.45, -0.875 |
| varactor.c.ss_cold.vtune1.piece4 | F | 4.987e-15 | 0.772, 0.343, -0.305 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.875 to -0.625 V | 48 | 8.8% | 3.5% | 640, 0.6, -0.875 |
| varactor.c.ss_cold.vtune1.piece5 | F | 3.768e-15 | 0.804, 0.361, -0.164 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.625 to -0.375 V | 48 | 7.6% | 3.0% | 640, 0.6, -0.625 |
| varactor.c.ss_cold.vtune1.piece6 | F | 3.16e-15 | 0.824, 0.363, -0.097 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.375 to -0.125 V | 48 | 6.8% | 2.7% | 640, 0.6, -0.375 |
| varactor.c.ss_cold.vtune1.piece7 | F | 2.756e-15 | 0.842, 0.358, -0.062 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.125 to 0.25 V | 64 | 6.4% | 2.4% | 640, 0.6, -0.125 |
| varactor.c.ss_cold.vtune1.piece8 | F | 2.542e-15 | 0.855, 0.352, -0.056 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.25 to 0.5 V | 48 | 5.3% | 2.1% | 640, 0.6, 0.25 |
| varactor.c.ss_cold.vtune1.piece9 | F | 1.794e-15 | 0.864, 0.335, 0.173 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.5 to 0.75 V | 48 | 5.0% | 2.0% | 640, 0.6, 0.625 |
| varactor.c.ss_cold.vtune1.piece10 | F | 1.199e-23 | 0.934, 0.520, 14.239 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.75 to 1 V | 48 | 17.7% | 6.1% | 640, 0.6, 0.75 |
| varactor.c.ss_cold.vtune1.piece11 | F | 7.567e-16 | 0.980, 0.867, 1.257 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1 to 1.38 V | 64 | 2.6% | 1.5% | 640, 0.6, 1.12 |
| varactor.c.ss_cold.vtune1.piece12 | F | 3.853e-15 | 0.982, 0.882, 0.150 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.38 to 2.5 V | 160 | 1.1% | 0.5% | 160, 0.5, 1.38 |
| varactor.r.ss_cold.vtune1.piece0 | ohm | 2398 | -0.436, 0.273, -0.131 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -2 to -1.75 V | 48 | 14.8% | 11.5% | 640, 0.6, -1.75 |
| varactor.r.ss_cold.vtune1.piece1 | ohm | 2419 | -0.432, 0.265, -0.282 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.75 to -1.5 V | 48 | 15.2% | 11.4% | 640, 0.6, -1.75 |
| varactor.r.ss_cold.vtune1.piece2 | ohm | 2575 | -0.404, 0.234, -0.846 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.5 to -1.25 V | 48 | 17.3% | 11.2% | 640, 0.6, -1.5 |
| varactor.r.ss_cold.vtune1.piece3 | ohm | 2631 | -0.318, 0.412, -1.528 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.25 to -0.875 V | 64 | 23.4% | 10.7% | 640, 0.6, -1.25 |
| varactor.r.ss_cold.vtune1.piece4 | ohm | 1565 | -0.248, 0.687, -1.104 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.875 to -0.625 V | 48 | 17.8% | 8.9% | 640, 0.6, -0.875 |
| varactor.r.ss_cold.vtune1.piece5 | ohm | 1195 | -0.217, 0.782, -0.912 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.625 to -0.375 V | 48 | 16.3% | 8.2% | 640, 0.6, -0.625 |
| varactor.r.ss_cold.vtune1.piece6 | ohm | 981.7 | -0.196, 0.827, -0.798 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.375 to -0.125 V | 48 | 15.2% | 7.6% | 640, 0.6, -0.375 |
| varactor.r.ss_cold.vtune1.piece7 | ohm | 792.5 | -0.176, 0.850, -0.682 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.125 to 0.25 V | 64 | 14.6% | 7.0% | 640, 0.6, -0.125 |
| varactor.r.ss_cold.vtune1.piece8 | ohm | 650.3 | -0.161, 0.857, -0.579 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.25 to 0.5 V | 48 | 13.0% | 6.5% | 640, 0.6, 0.25 |
| varactor.r.ss_cold.vtune1.piece9 | ohm | 550.3 | -0.156, 0.860, -0.466 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.5 to 0.75 V | 48 | 11.8% | 6.0% | 640, 0.6, 0.5 |
| varactor.r.ss_cold.vtune1.piece10 | ohm | 1.419e+07 | -0.213, 0.722, -7.965 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.75 to 1 V | 48 | 23.9% | 8.4% | 80, 0.6, 0.875 |
| varactor.r.ss_cold.vtune1.piece11 | ohm | 584.5 | -0.108, 0.130, -1.405 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1 to 1.38 V | 64 | 15.3% | 4.0% | 80, 0.6, 1 |
| varactor.r.ss_cold.vtune1.piece12 | ohm | 60.3 | -0.061, -0.014, -0.094 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.38 to 2.5 V | 160 | 4.3% | 1.4% | 80, 0.6, 1.38 |
| varactor.c.ss_cold.vtune2.piece0 | F | 8.821e-15 | 0.633, 0.217, -0.543 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -2 to -1.75 V | 48 | 15.0% | 5.7% | 80, 0.45, -1.75 |
| varactor.c.ss_cold.vtune2.piece1 | F | 5.43e-15 | 0.727, 0.324, -0.348 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.75 to -1.5 V | 48 | 10.9% | 4.3% | 640, 0.6, -1.75 |
| varactor.c.ss_cold.vtune2.piece2 | F | 4.065e-15 | 0.774, 0.373, -0.187 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.5 to -1.25 V | 48 | 9.1% | 3.6% | 640, 0.6, -1.5 |
| varactor.c.ss_cold.vtune2.piece3 | F | 3.24e-15 | 0.807, 0.383, -0.088 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.25 to -0.875 V | 64 | 8.4% | 3.1% | 640, 0.6, -1.25 |
| varactor.c.ss_cold.vtune2.piece4 | F | 2.726e-15 | 0.829, 0.379, -0.022 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.875 to -0.625 V | 48 | 6.7% | 2.6% | 640, 0.6, -0.875 |
| varactor.c.ss_cold.vtune2.piece5 | F | 2.457e-15 | 0.842, 0.371, 0.012 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.625 to -0.375 V | 48 | 6.1% | 2.4% | 640, 0.6, -0.625 |
| varactor.c.ss_cold.vtune2.piece6 | F | 2.272e-15 | 0.852, 0.363, 0.030 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.375 to -0.125 V | 48 | 5.6% | 2.2% | 640, 0.6, -0.375 |
| varactor.c.ss_cold.vtune2.piece7 | F | 2.14e-15 | 0.862, 0.353, 0.030 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.125 to 0.25 V | 64 | 5.3% | 2.0% | 640, 0.6, -0.125 |
| varactor.c.ss_cold.vtune2.piece8 | F | 2.071e-15 | 0.873, 0.342, 0.004 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.25 to 0.75 V | 80 | 4.9% | 1.7% | 640, 0.6, 0.25 |
| varactor.c.ss_cold.vtune2.piece9 | F | 8.219e-21 | 0.906, 0.205, 9.138 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.75 to 1 V | 48 | 27.4% | 14.5% | 640, 0.6, 0.875 |
| varactor.c.ss_cold.vtune2.piece10 | F | 2.822e-18 | 0.975, 0.633, 4.996 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1 to 1.38 V | 64 | 20.7% | 9.8% | 640, 0.6, 1 |
| varactor.c.ss_cold.vtune2.piece11 | F | 3.615e-15 | 0.982, 0.879, 0.187 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.38 to 2.5 V | 160 | 1.5% | 0.6% | 160, 0.55, 1.38 |
| varactor.r.ss_cold.vtune2.piece0 | ohm | 1220 | -0.329, 0.307, -0.931 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -2 to -1.75 V | 48 | 20.2% | 10.9% | 640, 0.6, -2 |
| varactor.r.ss_cold.vtune2.piece1 | ohm | 994.5 | -0.264, 0.568, -0.864 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.75 to -1.5 V | 48 | 19.1% | 9.8% | 640, 0.6, -1.75 |
| varactor.r.ss_cold.vtune2.piece2 | ohm | 844 | -0.225, 0.734, -0.714 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.5 to -1.25 V | 48 | 17.3% | 8.9% | 640, 0.6, -1.5 |
| varactor.r.ss_cold.vtune2.piece3 | ohm | 734 | -0.195, 0.823, -0.645 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.25 to -0.875 V | 64 | 16.8% | 8.1% | 640, 0.6, -1.25 |
| varactor.r.ss_cold.vtune2.piece4 | ohm | 654 | -0.175, 0.864, -0.605 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.875 to -0.625 V | 48 | 14.7% | 7.4% | 640, 0.6, -0.875 |
| varactor.r.ss_cold.vtune2.piece5 | ohm | 600.4 | -0.162, 0.876, -0.574 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.625 to -0.375 V | 48 | 13.8% | 7.0% | 640, 0.6, -0.625 |
| varactor.r.ss_cold.vtune2.piece6 | ohm | 549.8 | -0.152, 0.878, -0.538 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.375 to -0.125 V | 48 | 13.0% | 6.5% | 640, 0.6, -0.375 |
| varactor.r.ss_cold.vtune2.piece7 | ohm | 489.1 | -0.142, 0.873, -0.483 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.125 to 0.25 V | 64 | 12.5% | 6.1% | 640, 0.6, -0.125 |
| varactor.r.ss_cold.vtune2.piece8 | ohm | 432.4 | -0.134, 0.864, -0.423 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.25 to 0.5 V | 48 | 11.5% | 5.7% | 640, 0.6, 0.25 |
| varactor.r.ss_cold.vtune2.piece9 | ohm | 393.6 | -0.128, 0.855, -0.377 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.5 to 0.75 V | 48 | 11.0% | 5.4% | 640, 0.6, 0.5 |
| varactor.r.ss_cold.vtune2.piece10 | ohm | 4644 | -0.194, 0.969, -1.904 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.75 to 1 V | 48 | 20.4% | 9.0% | 80, 0.6, 1 |
| varactor.r.ss_cold.vtune2.piece11 | ohm | 1.392e+05 | -0.169, 0.456, -4.768 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1 to 1.38 V | 64 | 34.8% | 11.1% | 80, 0.6, 1 |
| varactor.r.ss_cold.vtune2.piece12 | ohm | 110.6 | -0.077, 0.037, -0.412 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.38 to 1.62 V | 48 | 4.2% | 1.7% | 80, 0.6, 1.38 |
| varactor.r.ss_cold.vtune2.piece13 | ohm | 69.38 | -0.065, 0.000, -0.163 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.62 to 1.88 V | 48 | 2.2% | 1.4% | 80, 0.6, 1.62 |
| varactor.r.ss_cold.vtune2.piece14 | ohm | 56.22 | -0.059, -0.020, -0.060 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.88 to 2.5 V | 96 | 1.8% | 1.2% | 80, 0.45, 1.88 |
| varactor.c.ss_hot.vtune0.piece0 | F | 2.709e-14 | 0.459, 0.291, 0.017 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -2 to -1.75 V | 48 | 8.3% | 3.9% | 80, 0.45, -1.75 |
| varactor.c.ss_hot.vtune0.piece1 | F | 2.574e-14 | 0.468, 0.285, 0.017 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.75 to -1.5 V | 48 | 8.1% | 3.9% | 80, 0.45, -1.5 |
| varactor.c.ss_hot.vtune0.piece2 | F | 2.424e-14 | 0.479, 0.278, 0.008 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.5 to -1.25 V | 48 | 8.1% | 3.8% | 80, 0.45, -1.25 |
| varactor.c.ss_hot.vtune0.piece3 | F | 2.213e-14 | 0.499, 0.264, -0.041 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.25 to -0.875 V | 64 | 8.7% | 3.7% | 80, 0.45, -0.875 |
| varactor.c.ss_hot.vtune0.piece4 | F | 2.055e-14 | 0.536, 0.235, -0.231 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.875 to -0.625 V | 48 | 8.6% | 3.6% | 80, 0.45, -0.625 |
| varactor.c.ss_hot.vtune0.piece5 | F | 2.107e-14 | 0.599, 0.193, -0.686 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.625 to -0.375 V | 48 | 10.2% | 4.1% | 80, 0.45, -0.375 |
| varactor.c.ss_hot.vtune0.piece6 | F | 1.737e-14 | 0.692, 0.213, -1.001 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.375 to -0.125 V | 48 | 11.4% | 4.2% | 80, 0.45, -0.125 |
| varactor.c.ss_hot.vtune0.piece7 | F | 7.386e-15 | 0.775, 0.310, -0.556 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.125 to 0.25 V | 64 | 9.3% | 3.4% | 640, 0.6, -0.125 |
| varactor.c.ss_hot.vtune0.piece8 | F | 2.009e-15 | 0.822, 0.385, 0.370 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.25 to 0.5 V | 48 | 7.7% | 2.9% | 640, 0.6, 0.375 |
| varactor.c.ss_hot.vtune0.piece9 | F | 6.356e-21 | 0.915, 0.762, 10.278 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.5 to 0.75 V | 48 | 16.4% | 5.0% | 640, 0.6, 0.5 |
| varactor.c.ss_hot.vtune0.piece10 | F | 1.361e-16 | 0.976, 0.916, 2.566 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.75 to 1 V | 48 | 2.9% | 1.6% | 640, 0.6, 0.875 |
| varactor.c.ss_hot.vtune0.piece11 | F | 1.945e-15 | 0.981, 0.895, 0.614 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1 to 1.38 V | 64 | 1.2% | 0.5% | 80, 0.45, 1.12 |
| varactor.c.ss_hot.vtune0.piece12 | F | 3.7e-15 | 0.982, 0.885, 0.170 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.38 to 2.5 V | 160 | 1.0% | 0.5% | 80, 0.45, 1.88 |
| varactor.r.ss_hot.vtune0.piece0 | ohm | 2564 | -0.450, 0.272, -0.085 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -2 to -1.75 V | 48 | 14.1% | 10.9% | 640, 0.6, -1.75 |
| varactor.r.ss_hot.vtune0.piece1 | ohm | 2655 | -0.455, 0.276, -0.115 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.75 to -1.5 V | 48 | 14.1% | 10.9% | 80, 0.45, -1.75 |
| varactor.r.ss_hot.vtune0.piece2 | ohm | 2761 | -0.459, 0.279, -0.156 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.5 to -1.25 V | 48 | 14.0% | 10.9% | 80, 0.45, -1.5 |
| varactor.r.ss_hot.vtune0.piece3 | ohm | 2937 | -0.460, 0.282, -0.253 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.25 to -0.875 V | 64 | 14.3% | 10.8% | 80, 0.45, -0.875 |
| varactor.r.ss_hot.vtune0.piece4 | ohm | 3432 | -0.450, 0.275, -0.535 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.875 to -0.625 V | 48 | 14.6% | 10.6% | 640, 0.6, -0.875 |
| varactor.r.ss_hot.vtune0.piece5 | ohm | 5357 | -0.417, 0.257, -1.264 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.625 to -0.375 V | 48 | 16.4% | 10.4% | 640, 0.6, -0.625 |
| varactor.r.ss_hot.vtune0.piece6 | ohm | 8750 | -0.351, 0.356, -2.087 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.375 to -0.125 V | 48 | 18.9% | 9.9% | 80, 0.45, -0.125 |
| varactor.r.ss_hot.vtune0.piece7 | ohm | 3968 | -0.275, 0.624, -1.569 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.125 to 0.25 V | 64 | 19.3% | 8.8% | 640, 0.6, -0.125 |
| varactor.r.ss_hot.vtune0.piece8 | ohm | 3572 | -0.237, 0.761, -1.570 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.25 to 0.5 V | 48 | 15.1% | 7.4% | 640, 0.6, 0.25 |
| varactor.r.ss_hot.vtune0.piece9 | ohm | 1.886e+07 | -0.245, 0.534, -8.494 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.5 to 0.75 V | 48 | 16.3% | 5.8% | 80, 0.45, 0.5 |
| varactor.r.ss_hot.vtune0.piece10 | ohm | 2862 | -0.149, 0.172, -2.425 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.75 to 1 V | 48 | 12.9% | 4.3% | 80, 0.6, 0.75 |
| varactor.r.ss_hot.vtune0.piece11 | ohm | 127.2 | -0.089, 0.047, -0.467 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1 to 1.38 V | 64 | 5.8% | 2.0% | 80, 0.6, 1 |
| varactor.r.ss_hot.vtune0.piece12 | ohm | 61.54 | -0.065, -0.007, -0.085 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.38 to 2.5 V | 160 | 3.6% | 1.4% | 80, 0.6, 1.38 |
| varactor.c.ss_hot.vtune1.piece0 | F | 2.597e-14 | 0.463, 0.284, -0.017 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -2 to -1.75 V | 48 | 9.4% | 4.2% | 80, 0.45, -1.75 |
| varactor.c.ss_hot.vtune1.piece1 | F | 2.306e-14 | 0.485, 0.267, -0.076 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.75 to -1.5 V | 48 | 9.6% | 4.1% | 80, 0.45, -1.5 |
| varactor.c.ss_hot.vtune1.piece2 | F | 1.936e-14 | 0.528, 0.232, -0.260 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.5 to -1.25 V | 48 | 10.3% | 4.2% | 80, 0.45, -1.25 |
| varactor.c.ss_hot.vtune1.piece3 | F | 1.38e-14 | 0.634, 0.211, -0.705 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.25 to -0.875 V | 64 | 16.1% | 5.7% | 80, 0.45, -0.875 |
| varactor.c.ss_hot.vtune1.piece4 | F | 7.062e-15 | 0.742, 0.298, -0.523 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.875 to -0.625 V | 48 | 9.7% | 3.8% | 80, 0.45, -0.625 |
| varactor.c.ss_hot.vtune1.piece5 | F | 4.658e-15 | 0.787, 0.350, -0.285 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.625 to -0.375 V | 48 | 8.2% | 3.2% | 640, 0.6, -0.625 |
| varactor.c.ss_hot.vtune1.piece6 | F | 3.661e-15 | 0.813, 0.365, -0.174 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.375 to -0.125 V | 48 | 7.2% | 2.8% | 640, 0.6, -0.375 |
| varactor.c.ss_hot.vtune1.piece7 | F | 3.042e-15 | 0.835, 0.366, -0.107 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.125 to 0.25 V | 64 | 6.8% | 2.5% | 640, 0.6, -0.125 |
| varactor.c.ss_hot.vtune1.piece8 | F | 2.674e-15 | 0.850, 0.362, -0.069 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.25 to 0.5 V | 48 | 5.6% | 2.2% | 640, 0.6, 0.25 |
| varactor.c.ss_hot.vtune1.piece9 | F | 2.807e-17 | 0.876, 0.380, 3.434 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.5 to 0.75 V | 48 | 14.3% | 5.9% | 640, 0.6, 0.625 |
| varactor.c.ss_hot.vtune1.piece10 | F | 2.075e-21 | 0.952, 0.680, 10.533 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.75 to 1 V | 48 | 14.9% | 7.9% | 640, 0.6, 0.75 |
| varactor.c.ss_hot.vtune1.piece11 | F | 7.96e-16 | 0.980, 0.874, 1.211 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1 to 1.38 V | 64 | 2.1% | 1.2% | 80, 0.45, 1.12 |
| varactor.c.ss_hot.vtune1.piece12 | F | 3.5e-15 | 0.982, 0.883, 0.202 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.38 to 2.5 V | 160 | 1.2% | 0.5% | 160, 0.5, 1.38 |
| varactor.r.ss_hot.vtune1.piece0 | ohm | 2380 | -0.435, 0.275, -0.123 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -2 to -1.75 V | 48 | 14.6% | 11.4% | 640, 0.6, -1.75 |
| varactor.r.ss_hot.vtune1.piece1 | ohm | 2410 | -0.434, 0.275, -0.221 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.75 to -1.5 V | 48 | 14.9% | 11.3% | 640, 0.6, -1.75 |
| varactor.r.ss_hot.vtune1.piece2 | ohm | 2486 | -0.420, 0.263, -0.490 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.5 to -1.25 V | 48 | 15.8% | 11.2% | 640, 0.6, -1.5 |
| varactor.r.ss_hot.vtune1.piece3 | ohm | 2989 | -0.361, 0.307, -1.332 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.25 to -0.875 V | 64 | 22.2% | 11.0% | 80, 0.45, -0.875 |
| varactor.r.ss_hot.vtune1.piece4 | ohm | 2348 | -0.280, 0.556, -1.394 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.875 to -0.625 V | 48 | 18.8% | 9.5% | 640, 0.6, -0.875 |
| varactor.r.ss_hot.vtune1.piece5 | ohm | 1582 | -0.238, 0.725, -1.074 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.625 to -0.375 V | 48 | 17.1% | 8.6% | 640, 0.6, -0.625 |
| varactor.r.ss_hot.vtune1.piece6 | ohm | 1214 | -0.210, 0.805, -0.899 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.375 to -0.125 V | 48 | 15.9% | 7.9% | 640, 0.6, -0.375 |
| varactor.r.ss_hot.vtune1.piece7 | ohm | 945 | -0.187, 0.849, -0.755 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.125 to 0.25 V | 64 | 15.3% | 7.3% | 640, 0.6, -0.125 |
| varactor.r.ss_hot.vtune1.piece8 | ohm | 765.8 | -0.169, 0.868, -0.646 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.25 to 0.5 V | 48 | 13.5% | 6.7% | 640, 0.6, 0.25 |
| varactor.r.ss_hot.vtune1.piece9 | ohm | 2802 | -0.200, 0.894, -1.527 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.5 to 0.75 V | 48 | 15.6% | 6.8% | 640, 0.6, 0.75 |
| varactor.r.ss_hot.vtune1.piece10 | ohm | 6.28e+06 | -0.223, 0.570, -7.457 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.75 to 1 V | 48 | 17.4% | 6.7% | 640, 0.45, 1 |
| varactor.r.ss_hot.vtune1.piece11 | ohm | 410.2 | -0.114, 0.127, -1.130 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1 to 1.38 V | 64 | 12.0% | 3.3% | 80, 0.6, 1 |
| varactor.r.ss_hot.vtune1.piece12 | ohm | 80.89 | -0.075, 0.020, -0.213 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.38 to 1.88 V | 80 | 4.0% | 1.6% | 80, 0.6, 1.38 |
| varactor.r.ss_hot.vtune1.piece13 | ohm | 59.57 | -0.064, -0.008, -0.069 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.88 to 2.5 V | 96 | 2.1% | 1.3% | 80, 0.6, 1.88 |
| varactor.c.ss_hot.vtune2.piece0 | F | 1.24e-14 | 0.577, 0.208, -0.395 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -2 to -1.75 V | 48 | 12.9% | 5.2% | 80, 0.45, -1.75 |
| varactor.c.ss_hot.vtune2.piece1 | F | 7.51e-15 | 0.678, 0.251, -0.514 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.75 to -1.5 V | 48 | 12.8% | 4.9% | 80, 0.45, -1.5 |
| varactor.c.ss_hot.vtune2.piece2 | F | 4.992e-15 | 0.749, 0.340, -0.310 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.5 to -1.25 V | 48 | 9.9% | 3.9% | 640, 0.6, -1.5 |
| varactor.c.ss_hot.vtune2.piece3 | F | 3.694e-15 | 0.793, 0.378, -0.157 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.25 to -0.875 V | 64 | 9.2% | 3.3% | 640, 0.6, -1.25 |
| varactor.c.ss_hot.vtune2.piece4 | F | 3.007e-15 | 0.821, 0.384, -0.073 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.875 to -0.625 V | 48 | 7.1% | 2.8% | 640, 0.6, -0.875 |
| varactor.c.ss_hot.vtune2.piece5 | F | 2.671e-15 | 0.835, 0.380, -0.031 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.625 to -0.375 V | 48 | 6.4% | 2.5% | 640, 0.6, -0.625 |
| varactor.c.ss_hot.vtune2.piece6 | F | 2.44e-15 | 0.847, 0.374, -0.006 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.375 to -0.125 V | 48 | 5.9% | 2.3% | 640, 0.6, -0.375 |
| varactor.c.ss_hot.vtune2.piece7 | F | 2.254e-15 | 0.858, 0.365, 0.008 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.125 to 0.25 V | 64 | 5.6% | 2.1% | 640, 0.6, -0.125 |
| varactor.c.ss_hot.vtune2.piece8 | F | 1.943e-15 | 0.870, 0.349, 0.068 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.25 to 0.75 V | 80 | 4.8% | 1.9% | 640, 0.6, 0.25 |
| varactor.c.ss_hot.vtune2.piece9 | F | 3.493e-22 | 0.920, 0.331, 11.564 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.75 to 1 V | 48 | 17.6% | 9.0% | 640, 0.6, 0.875 |
| varactor.c.ss_hot.vtune2.piece10 | F | 4.757e-17 | 0.977, 0.773, 3.094 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1 to 1.38 V | 64 | 7.3% | 4.3% | 640, 0.6, 1 |
| varactor.c.ss_hot.vtune2.piece11 | F | 3.223e-15 | 0.982, 0.879, 0.250 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.38 to 2.5 V | 160 | 1.7% | 0.7% | 160, 0.55, 1.38 |
| varactor.r.ss_hot.vtune2.piece0 | ohm | 1521 | -0.367, 0.253, -0.634 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -2 to -1.75 V | 48 | 17.8% | 11.1% | 640, 0.6, -2 |
| varactor.r.ss_hot.vtune2.piece1 | ohm | 1290 | -0.305, 0.395, -1.027 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.75 to -1.5 V | 48 | 19.7% | 10.4% | 640, 0.6, -1.75 |
| varactor.r.ss_hot.vtune2.piece2 | ohm | 1054 | -0.250, 0.630, -0.883 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.5 to -1.25 V | 48 | 18.3% | 9.4% | 640, 0.6, -1.5 |
| varactor.r.ss_hot.vtune2.piece3 | ohm | 864.9 | -0.211, 0.785, -0.732 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.25 to -0.875 V | 64 | 17.8% | 8.5% | 640, 0.6, -1.25 |
| varactor.r.ss_hot.vtune2.piece4 | ohm | 743 | -0.185, 0.855, -0.653 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.875 to -0.625 V | 48 | 15.3% | 7.7% | 640, 0.6, -0.875 |
| varactor.r.ss_hot.vtune2.piece5 | ohm | 670.7 | -0.171, 0.880, -0.608 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.625 to -0.375 V | 48 | 14.4% | 7.2% | 640, 0.6, -0.625 |
| varactor.r.ss_hot.vtune2.piece6 | ohm | 609 | -0.159, 0.890, -0.566 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.375 to -0.125 V | 48 | 13.6% | 6.8% | 640, 0.6, -0.375 |
| varactor.r.ss_hot.vtune2.piece7 | ohm | 541.3 | -0.148, 0.891, -0.513 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.125 to 0.25 V | 64 | 13.1% | 6.3% | 640, 0.6, -0.125 |
| varactor.r.ss_hot.vtune2.piece8 | ohm | 480.9 | -0.138, 0.885, -0.459 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.25 to 0.5 V | 48 | 11.9% | 5.9% | 640, 0.6, 0.25 |
| varactor.r.ss_hot.vtune2.piece9 | ohm | 434 | -0.135, 0.879, -0.393 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.5 to 0.75 V | 48 | 11.0% | 5.5% | 640, 0.6, 0.5 |
| varactor.r.ss_hot.vtune2.piece10 | ohm | 2.264e+05 | -0.216, 0.866, -4.769 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.75 to 1 V | 48 | 20.8% | 8.9% | 80, 0.45, 0.75 |
| varactor.r.ss_hot.vtune2.piece11 | ohm | 7481 | -0.158, 0.317, -2.853 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1 to 1.38 V | 64 | 24.2% | 6.7% | 80, 0.6, 1 |
| varactor.r.ss_hot.vtune2.piece12 | ohm | 131.6 | -0.088, 0.063, -0.463 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.38 to 1.62 V | 48 | 4.8% | 1.9% | 80, 0.6, 1.38 |
| varactor.r.ss_hot.vtune2.piece13 | ohm | 81.33 | -0.075, 0.024, -0.212 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.62 to 1.88 V | 48 | 2.9% | 1.5% | 80, 0.6, 1.62 |
| varactor.r.ss_hot.vtune2.piece14 | ohm | 62.84 | -0.066, -0.001, -0.090 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.88 to 2.5 V | 96 | 2.5% | 1.4% | 80, 0.6, 1.88 |
| varactor.c.ff_hot.vtune0.piece0 | F | 3.152e-14 | 0.434, 0.276, 0.021 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -2 to -1.75 V | 48 | 8.2% | 4.0% | 80, 0.45, -1.75 |
| varactor.c.ff_hot.vtune0.piece1 | F | 2.973e-14 | 0.444, 0.269, 0.023 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.75 to -1.5 V | 48 | 8.1% | 3.9% | 80, 0.45, -1.5 |
| varactor.c.ff_hot.vtune0.piece2 | F | 2.775e-14 | 0.456, 0.261, 0.017 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.5 to -1.25 V | 48 | 8.0% | 3.9% | 80, 0.45, -1.25 |
| varactor.c.ff_hot.vtune0.piece3 | F | 2.498e-14 | 0.479, 0.246, -0.029 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.25 to -0.875 V | 64 | 8.6% | 3.8% | 80, 0.45, -0.875 |
| varactor.c.ff_hot.vtune0.piece4 | F | 2.273e-14 | 0.519, 0.216, -0.215 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.875 to -0.625 V | 48 | 8.6% | 3.7% | 80, 0.45, -0.625 |
| varactor.c.ff_hot.vtune0.piece5 | F | 2.282e-14 | 0.587, 0.171, -0.684 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.625 to -0.375 V | 48 | 10.5% | 4.2% | 80, 0.45, -0.375 |
| varactor.c.ff_hot.vtune0.piece6 | F | 1.758e-14 | 0.689, 0.192, -0.973 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.375 to -0.125 V | 48 | 11.9% | 4.4% | 80, 0.45, -0.125 |
| varactor.c.ff_hot.vtune0.piece7 | F | 6.966e-15 | 0.776, 0.290, -0.484 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.125 to 0.25 V | 64 | 9.4% | 3.5% | 640, 0.6, -0.125 |
| varactor.c.ff_hot.vtune0.piece8 | F | 6.393e-18 | 0.855, 0.344, 5.074 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.25 to 0.5 V | 48 | 19.7% | 8.9% | 640, 0.6, 0.375 |
| varactor.c.ff_hot.vtune0.piece9 | F | 3.409e-19 | 0.958, 0.677, 7.214 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.5 to 0.75 V | 48 | 11.7% | 6.3% | 640, 0.6, 0.5 |
| varactor.c.ff_hot.vtune0.piece10 | F | 1.737e-15 | 0.982, 0.877, 0.741 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.75 to 1.38 V | 96 | 2.5% | 1.3% | 320, 0.55, 0.75 |
| varactor.c.ff_hot.vtune0.piece11 | F | 4.099e-15 | 0.984, 0.883, 0.149 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.38 to 2.5 V | 160 | 0.9% | 0.4% | 80, 0.45, 1.88 |
| varactor.r.ff_hot.vtune0.piece0 | ohm | 2771 | -0.465, 0.258, -0.094 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -2 to -1.75 V | 48 | 14.8% | 11.4% | 640, 0.6, -1.75 |
| varactor.r.ff_hot.vtune0.piece1 | ohm | 2889 | -0.471, 0.262, -0.128 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.75 to -1.5 V | 48 | 14.7% | 11.4% | 640, 0.6, -1.5 |
| varactor.r.ff_hot.vtune0.piece2 | ohm | 3028 | -0.476, 0.266, -0.173 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.5 to -1.25 V | 48 | 14.6% | 11.3% | 80, 0.45, -1.5 |
| varactor.r.ff_hot.vtune0.piece3 | ohm | 3251 | -0.478, 0.268, -0.276 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.25 to -0.875 V | 64 | 14.7% | 11.2% | 80, 0.45, -0.875 |
| varactor.r.ff_hot.vtune0.piece4 | ohm | 3841 | -0.469, 0.259, -0.572 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.875 to -0.625 V | 48 | 15.2% | 11.1% | 640, 0.6, -0.875 |
| varactor.r.ff_hot.vtune0.piece5 | ohm | 6195 | -0.432, 0.236, -1.366 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.625 to -0.375 V | 48 | 17.2% | 10.8% | 640, 0.6, -0.625 |
| varactor.r.ff_hot.vtune0.piece6 | ohm | 9945 | -0.357, 0.339, -2.214 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.375 to -0.125 V | 48 | 19.8% | 10.3% | 640, 0.6, -0.375 |
| varactor.r.ff_hot.vtune0.piece7 | ohm | 4075 | -0.275, 0.618, -1.626 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.125 to 0.25 V | 64 | 20.1% | 9.0% | 640, 0.6, -0.125 |
| varactor.r.ff_hot.vtune0.piece8 | ohm | 1.866e+05 | -0.259, 0.817, -4.801 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.25 to 0.5 V | 48 | 17.1% | 8.2% | 640, 0.6, 0.25 |
| varactor.r.ff_hot.vtune0.piece9 | ohm | 5.946e+05 | -0.208, 0.502, -6.161 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.5 to 0.75 V | 48 | 18.8% | 7.8% | 80, 0.6, 0.5 |
| varactor.r.ff_hot.vtune0.piece10 | ohm | 304.4 | -0.109, 0.117, -1.006 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.75 to 1 V | 48 | 8.3% | 2.7% | 80, 0.6, 0.75 |
| varactor.r.ff_hot.vtune0.piece11 | ohm | 88.12 | -0.078, 0.028, -0.272 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1 to 1.38 V | 64 | 4.2% | 1.7% | 80, 0.6, 1 |
| varactor.r.ff_hot.vtune0.piece12 | ohm | 57.95 | -0.062, -0.013, -0.063 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.38 to 2.5 V | 160 | 2.9% | 1.3% | 80, 0.6, 1.38 |
| varactor.c.ff_hot.vtune1.piece0 | F | 2.919e-14 | 0.444, 0.266, -0.023 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -2 to -1.75 V | 48 | 9.5% | 4.2% | 80, 0.45, -1.75 |
| varactor.c.ff_hot.vtune1.piece1 | F | 2.508e-14 | 0.472, 0.245, -0.102 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.75 to -1.5 V | 48 | 9.8% | 4.1% | 80, 0.45, -1.5 |
| varactor.c.ff_hot.vtune1.piece2 | F | 1.987e-14 | 0.529, 0.200, -0.354 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.5 to -1.25 V | 48 | 11.0% | 4.5% | 80, 0.45, -1.25 |
| varactor.c.ff_hot.vtune1.piece3 | F | 1.228e-14 | 0.655, 0.205, -0.708 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.25 to -0.875 V | 64 | 16.2% | 6.0% | 80, 0.45, -0.875 |
| varactor.c.ff_hot.vtune1.piece4 | F | 5.87e-15 | 0.757, 0.305, -0.379 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.875 to -0.625 V | 48 | 9.4% | 3.7% | 640, 0.6, -0.875 |
| varactor.c.ff_hot.vtune1.piece5 | F | 4.137e-15 | 0.796, 0.340, -0.193 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.625 to -0.375 V | 48 | 8.1% | 3.2% | 640, 0.6, -0.625 |
| varactor.c.ff_hot.vtune1.piece6 | F | 3.343e-15 | 0.820, 0.348, -0.102 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.375 to -0.125 V | 48 | 7.2% | 2.8% | 640, 0.6, -0.375 |
| varactor.c.ff_hot.vtune1.piece7 | F | 2.832e-15 | 0.841, 0.346, -0.050 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.125 to 0.25 V | 64 | 6.8% | 2.5% | 640, 0.6, -0.125 |
| varactor.c.ff_hot.vtune1.piece8 | F | 2.15e-15 | 0.856, 0.330, 0.104 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.25 to 0.5 V | 48 | 5.4% | 2.2% | 640, 0.6, 0.25 |
| varactor.c.ff_hot.vtune1.piece9 | F | 4.571e-21 | 0.910, 0.244, 10.205 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.5 to 0.75 V | 48 | 20.7% | 9.8% | 640, 0.6, 0.625 |
| varactor.c.ff_hot.vtune1.piece10 | F | 9.762e-18 | 0.975, 0.682, 4.416 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.75 to 1 V | 48 | 6.6% | 3.8% | 640, 0.6, 0.875 |
| varactor.c.ff_hot.vtune1.piece11 | F | 1.726e-15 | 0.982, 0.864, 0.728 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1 to 1.38 V | 64 | 1.3% | 0.6% | 80, 0.45, 1.12 |
| varactor.c.ff_hot.vtune1.piece12 | F | 3.943e-15 | 0.983, 0.880, 0.171 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.38 to 2.5 V | 160 | 1.0% | 0.5% | 160, 0.55, 1.38 |
| varactor.r.ff_hot.vtune1.piece0 | ohm | 2524 | -0.447, 0.261, -0.143 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -2 to -1.75 V | 48 | 15.1% | 11.7% | 640, 0.6, -1.75 |
| varactor.r.ff_hot.vtune1.piece1 | ohm | 2546 | -0.444, 0.258, -0.273 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.75 to -1.5 V | 48 | 15.5% | 11.7% | 640, 0.6, -1.75 |
| varactor.r.ff_hot.vtune1.piece2 | ohm | 2633 | -0.423, 0.237, -0.661 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.5 to -1.25 V | 48 | 16.9% | 11.5% | 640, 0.6, -1.5 |
| varactor.r.ff_hot.vtune1.piece3 | ohm | 2966 | -0.346, 0.334, -1.508 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.25 to -0.875 V | 64 | 23.5% | 11.1% | 640, 0.6, -1.25 |
| varactor.r.ff_hot.vtune1.piece4 | ohm | 1914 | -0.264, 0.615, -1.283 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.875 to -0.625 V | 48 | 18.7% | 9.3% | 640, 0.6, -0.875 |
| varactor.r.ff_hot.vtune1.piece5 | ohm | 1356 | -0.226, 0.750, -1.020 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.625 to -0.375 V | 48 | 17.1% | 8.4% | 640, 0.6, -0.625 |
| varactor.r.ff_hot.vtune1.piece6 | ohm | 1065 | -0.200, 0.812, -0.870 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.375 to -0.125 V | 48 | 15.7% | 7.7% | 640, 0.6, -0.375 |
| varactor.r.ff_hot.vtune1.piece7 | ohm | 836.5 | -0.178, 0.843, -0.736 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.125 to 0.25 V | 64 | 15.1% | 7.0% | 640, 0.6, -0.125 |
| varactor.r.ff_hot.vtune1.piece8 | ohm | 705.7 | -0.164, 0.857, -0.650 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.25 to 0.5 V | 48 | 13.1% | 6.3% | 640, 0.6, 0.25 |
| varactor.r.ff_hot.vtune1.piece9 | ohm | 2.839e+05 | -0.219, 0.898, -5.146 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.5 to 0.75 V | 48 | 18.5% | 8.1% | 80, 0.45, 0.5 |
| varactor.r.ff_hot.vtune1.piece10 | ohm | 2.532e+04 | -0.174, 0.422, -3.779 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.75 to 1 V | 48 | 20.9% | 6.5% | 80, 0.6, 0.75 |
| varactor.r.ff_hot.vtune1.piece11 | ohm | 157.3 | -0.092, 0.081, -0.583 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1 to 1.38 V | 64 | 7.8% | 2.3% | 80, 0.6, 1 |
| varactor.r.ff_hot.vtune1.piece12 | ohm | 62.15 | -0.065, -0.004, -0.092 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.38 to 2.5 V | 160 | 4.0% | 1.4% | 80, 0.6, 1.38 |
| varactor.c.ff_hot.vtune2.piece0 | F | 9.05e-15 | 0.629, 0.203, -0.481 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -2 to -1.75 V | 48 | 14.5% | 5.6% | 80, 0.45, -1.75 |
| varactor.c.ff_hot.vtune2.piece1 | F | 5.618e-15 | 0.722, 0.299, -0.344 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.75 to -1.5 V | 48 | 11.1% | 4.5% | 640, 0.6, -1.75 |
| varactor.c.ff_hot.vtune2.piece2 | F | 4.158e-15 | 0.772, 0.356, -0.183 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.5 to -1.25 V | 48 | 9.4% | 3.7% | 640, 0.6, -1.5 |
| varactor.c.ff_hot.vtune2.piece3 | F | 3.28e-15 | 0.807, 0.370, -0.078 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.25 to -0.875 V | 64 | 8.7% | 3.2% | 640, 0.6, -1.25 |
| varactor.c.ff_hot.vtune2.piece4 | F | 2.743e-15 | 0.830, 0.368, -0.008 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.875 to -0.625 V | 48 | 7.0% | 2.7% | 640, 0.6, -0.875 |
| varactor.c.ff_hot.vtune2.piece5 | F | 2.462e-15 | 0.844, 0.361, 0.028 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.625 to -0.375 V | 48 | 6.3% | 2.5% | 640, 0.6, -0.625 |
| varactor.c.ff_hot.vtune2.piece6 | F | 2.266e-15 | 0.854, 0.354, 0.050 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.375 to -0.125 V | 48 | 5.8% | 2.3% | 640, 0.6, -0.375 |
| varactor.c.ff_hot.vtune2.piece7 | F | 2.114e-15 | 0.864, 0.344, 0.056 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.125 to 0.25 V | 64 | 5.5% | 2.0% | 640, 0.6, -0.125 |
| varactor.c.ff_hot.vtune2.piece8 | F | 2.024e-15 | 0.873, 0.334, 0.050 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.25 to 0.5 V | 48 | 4.8% | 1.9% | 640, 0.6, 0.25 |
| varactor.c.ff_hot.vtune2.piece9 | F | 8.401e-17 | 0.887, 0.123, 2.397 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.5 to 0.75 V | 48 | 14.2% | 5.1% | 640, 0.45, 0.75 |
| varactor.c.ff_hot.vtune2.piece10 | F | 1.36e-22 | 0.951, 0.204, 12.320 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.75 to 1 V | 48 | 19.4% | 8.8% | 640, 0.6, 0.75 |
| varactor.c.ff_hot.vtune2.piece11 | F | 6.155e-16 | 0.981, 0.807, 1.404 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1 to 1.38 V | 64 | 3.0% | 1.6% | 160, 0.6, 1 |
| varactor.c.ff_hot.vtune2.piece12 | F | 3.732e-15 | 0.983, 0.877, 0.203 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.38 to 2.5 V | 160 | 1.3% | 0.5% | 160, 0.55, 1.38 |
| varactor.r.ff_hot.vtune2.piece0 | ohm | 1213 | -0.333, 0.295, -0.879 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -2 to -1.75 V | 48 | 20.1% | 11.0% | 640, 0.6, -2 |
| varactor.r.ff_hot.vtune2.piece1 | ohm | 992.6 | -0.267, 0.539, -0.896 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.75 to -1.5 V | 48 | 19.5% | 9.9% | 640, 0.6, -1.75 |
| varactor.r.ff_hot.vtune2.piece2 | ohm | 838.8 | -0.225, 0.722, -0.747 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.5 to -1.25 V | 48 | 17.7% | 8.9% | 640, 0.6, -1.5 |
| varactor.r.ff_hot.vtune2.piece3 | ohm | 721.6 | -0.193, 0.822, -0.666 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -1.25 to -0.875 V | 64 | 17.1% | 8.1% | 640, 0.6, -1.25 |
| varactor.r.ff_hot.vtune2.piece4 | ohm | 636.9 | -0.172, 0.867, -0.617 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.875 to -0.625 V | 48 | 14.8% | 7.4% | 640, 0.6, -0.875 |
| varactor.r.ff_hot.vtune2.piece5 | ohm | 582.4 | -0.159, 0.879, -0.584 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.625 to -0.375 V | 48 | 13.9% | 6.9% | 640, 0.6, -0.625 |
| varactor.r.ff_hot.vtune2.piece6 | ohm | 532.5 | -0.149, 0.880, -0.548 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.375 to -0.125 V | 48 | 13.1% | 6.4% | 640, 0.6, -0.375 |
| varactor.r.ff_hot.vtune2.piece7 | ohm | 474.8 | -0.138, 0.872, -0.498 | width 80 to 640 um, length 0.45 to 0.6 um, vgs -0.125 to 0.25 V | 64 | 12.5% | 6.0% | 640, 0.6, -0.125 |
| varactor.r.ff_hot.vtune2.piece8 | ohm | 421.2 | -0.130, 0.860, -0.442 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.25 to 0.5 V | 48 | 11.4% | 5.5% | 640, 0.6, 0.25 |
| varactor.r.ff_hot.vtune2.piece9 | ohm | 444 | -0.160, 0.898, -0.335 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.5 to 0.75 V | 48 | 10.7% | 5.7% | 640, 0.6, 0.75 |
| varactor.r.ff_hot.vtune2.piece10 | ohm | 2.397e+06 | -0.216, 0.790, -6.664 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 0.75 to 1 V | 48 | 16.6% | 5.6% | 640, 0.45, 1 |
| varactor.r.ff_hot.vtune2.piece11 | ohm | 523.4 | -0.116, 0.187, -1.262 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1 to 1.38 V | 64 | 15.3% | 3.8% | 80, 0.6, 1 |
| varactor.r.ff_hot.vtune2.piece12 | ohm | 81.13 | -0.074, 0.026, -0.217 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.38 to 1.88 V | 80 | 4.4% | 1.6% | 80, 0.6, 1.38 |
| varactor.r.ff_hot.vtune2.piece13 | ohm | 59.06 | -0.063, -0.009, -0.069 | width 80 to 640 um, length 0.45 to 0.6 um, vgs 1.88 to 2.5 V | 96 | 2.1% | 1.3% | 80, 0.6, 1.88 |
| inductor2.inductance | H | 1.52e-12 | 1.177, -0.151, 1.793 | diameter 40 to 300 um, width 2 to 15 um, turns 1 to 6 | 679 | 8.1% | 2.1% | 140, 9, 6 |
| inductor2.resistance | ohm | 0.0775 | 0.908, -0.929, 1.108 | diameter 40 to 300 um, width 2 to 15 um, turns 1 to 6 | 679 | 11.2% | 2.7% | 60, 3, 6 |
| inductor2.c_oxide | F | 7.676e-18 | 0.908, 1.071, 1.108 | diameter 40 to 300 um, width 2 to 15 um, turns 1 to 6 | 679 | 11.2% | 2.7% | 60, 3, 6 |
| inductor2.r_substrate | ohm | 2.265e+05 | -0.088, -0.947, -0.920 | diameter 40 to 300 um, width 2 to 15 um, turns 1 to 6 | 679 | 7.2% | 1.6% | 300, 2, 1 |
| inductor2.c_substrate | F | 2.001e-16 | 0.111, 0.950, 0.925 | diameter 40 to 300 um, width 2 to 15 um, turns 1 to 6 | 679 | 7.4% | 1.6% | 300, 2, 1 |
| inductor3.inductance | H | 1.493e-12 | 1.170, -0.137, 1.818 | diameter 40 to 300 um, width 2 to 15 um, turns 2 to 6 | 310 | 6.2% | 1.7% | 100, 6, 6 |
| inductor3.resistance | ohm | 0.08222 | 0.885, -0.916, 1.135 | diameter 40 to 300 um, width 2 to 15 um, turns 2 to 6 | 310 | 8.4% | 2.4% | 60, 3, 6 |
| inductor3.c_oxide | F | 8.144e-18 | 0.885, 1.084, 1.135 | diameter 40 to 300 um, width 2 to 15 um, turns 2 to 6 | 310 | 8.4% | 2.4% | 60, 3, 6 |
| inductor3.r_substrate | ohm | 2.337e+05 | -0.100, -0.939, -0.905 | diameter 40 to 300 um, width 2 to 15 um, turns 2 to 6 | 310 | 5.3% | 1.3% | 300, 2, 2 |
| inductor3.c_substrate | F | 1.964e-16 | 0.120, 0.943, 0.911 | diameter 40 to 300 um, width 2 to 15 um, turns 2 to 6 | 310 | 5.4% | 1.3% | 300, 2, 2 |
| inductor3.coupling | 1 | 0.3713 | 0.099, -0.078, 0.258 | diameter 40 to 300 um, width 2 to 15 um, turns 2 to 6 | 310 | 8.6% | 2.4% | 280, 2, 6 |

221 of 393 fits have a largest error above 10%.
