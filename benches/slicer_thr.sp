* slicer_thr: threshold against DAC code for the data slicers (A, B: one
* slicer_pair, each with its thdac) and the error slicer (E: slicer_err, m = 2,
* with its thdac), all on one input y driven through 400 ohm a side at the CTLE's output
* common mode, 14/19 vdd.
* Written by nattap.slicer_char.threshold_deck (successive-approximation
* loop, see there) for five code sets:
*   A: [0, -1, 127, -128, 126]   B: [0, 1, -128, 127, -127]   E: [0, -1, 127, -128, 126]
* Figures (mV, input differential at y): offset at code 0; effective step
* (thr(127)-thr(-128) over 255 codes);
* range ends; local steps at the sign carry (A: -1 -> 0, B: 0 -> 1, E: -1 -> 0)
* and at the ends (A: 126 -> 127, B: -128 -> -127, E: 126 -> 127); the ratio of
* the error slicer's step to the data step.
* 5 code set(s): A [0, -1, 127, -128, 126], B [0, 1, -128, 127, -127], E [0, -1, 127, -128, 126]
vdd_slc vdd_slc 0 {vdd}
vdd_dac vdd_dac 0 {vdd}
* 1 GHz CMOS clock through 50 ohm, 40 ps edges; first rise at 0.5 ns
vck ck_src 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rck ck_src ck 50
* threshold DACs, one per slicer
vda0 da_c0 0 pwl(0.0000n {0*vdd} 99.0000n {0*vdd} 99.1000n {1*vdd} 297.0000n {1*vdd} 297.1000n {0*vdd})
vda1 da_c1 0 pwl(0.0000n {0*vdd} 99.0000n {0*vdd} 99.1000n {1*vdd} 297.0000n {1*vdd} 297.1000n {0*vdd} 396.0000n {0*vdd} 396.1000n {1*vdd})
vda2 da_c2 0 pwl(0.0000n {0*vdd} 99.0000n {0*vdd} 99.1000n {1*vdd} 297.0000n {1*vdd} 297.1000n {0*vdd} 396.0000n {0*vdd} 396.1000n {1*vdd})
vda3 da_c3 0 pwl(0.0000n {0*vdd} 99.0000n {0*vdd} 99.1000n {1*vdd} 297.0000n {1*vdd} 297.1000n {0*vdd} 396.0000n {0*vdd} 396.1000n {1*vdd})
vda4 da_c4 0 pwl(0.0000n {0*vdd} 99.0000n {0*vdd} 99.1000n {1*vdd} 297.0000n {1*vdd} 297.1000n {0*vdd} 396.0000n {0*vdd} 396.1000n {1*vdd})
vda5 da_c5 0 pwl(0.0000n {0*vdd} 99.0000n {0*vdd} 99.1000n {1*vdd} 297.0000n {1*vdd} 297.1000n {0*vdd} 396.0000n {0*vdd} 396.1000n {1*vdd})
vda6 da_c6 0 pwl(0.0000n {0*vdd} 99.0000n {0*vdd} 99.1000n {1*vdd} 297.0000n {1*vdd} 297.1000n {0*vdd} 396.0000n {0*vdd} 396.1000n {1*vdd})
vda7 da_c7 0 pwl(0.0000n {0*vdd} 99.0000n {0*vdd} 99.1000n {1*vdd} 198.0000n {1*vdd} 198.1000n {0*vdd} 297.0000n {0*vdd} 297.1000n {1*vdd} 396.0000n {1*vdd} 396.1000n {0*vdd})
xda da_c0 da_c1 da_c2 da_c3 da_c4 da_c5 da_c6 da_c7 tap tan vdd_dac 0 thdac
vdb0 db_c0 0 pwl(0.0000n {0*vdd} 99.0000n {0*vdd} 99.1000n {1*vdd} 198.0000n {1*vdd} 198.1000n {0*vdd} 297.0000n {0*vdd} 297.1000n {1*vdd})
vdb1 db_c1 0 pwl(0.0000n {0*vdd} 297.0000n {0*vdd} 297.1000n {1*vdd} 396.0000n {1*vdd} 396.1000n {0*vdd})
vdb2 db_c2 0 pwl(0.0000n {0*vdd} 297.0000n {0*vdd} 297.1000n {1*vdd} 396.0000n {1*vdd} 396.1000n {0*vdd})
vdb3 db_c3 0 pwl(0.0000n {0*vdd} 297.0000n {0*vdd} 297.1000n {1*vdd} 396.0000n {1*vdd} 396.1000n {0*vdd})
vdb4 db_c4 0 pwl(0.0000n {0*vdd} 297.0000n {0*vdd} 297.1000n {1*vdd} 396.0000n {1*vdd} 396.1000n {0*vdd})
vdb5 db_c5 0 pwl(0.0000n {0*vdd} 297.0000n {0*vdd} 297.1000n {1*vdd} 396.0000n {1*vdd} 396.1000n {0*vdd})
vdb6 db_c6 0 pwl(0.0000n {0*vdd} 297.0000n {0*vdd} 297.1000n {1*vdd} 396.0000n {1*vdd} 396.1000n {0*vdd})
vdb7 db_c7 0 pwl(0.0000n {0*vdd} 198.0000n {0*vdd} 198.1000n {1*vdd} 297.0000n {1*vdd} 297.1000n {0*vdd} 396.0000n {0*vdd} 396.1000n {1*vdd})
xdb db_c0 db_c1 db_c2 db_c3 db_c4 db_c5 db_c6 db_c7 tbp tbn vdd_dac 0 thdac
vde0 de_c0 0 pwl(0.0000n {0*vdd} 99.0000n {0*vdd} 99.1000n {1*vdd} 297.0000n {1*vdd} 297.1000n {0*vdd})
vde1 de_c1 0 pwl(0.0000n {0*vdd} 99.0000n {0*vdd} 99.1000n {1*vdd} 297.0000n {1*vdd} 297.1000n {0*vdd} 396.0000n {0*vdd} 396.1000n {1*vdd})
vde2 de_c2 0 pwl(0.0000n {0*vdd} 99.0000n {0*vdd} 99.1000n {1*vdd} 297.0000n {1*vdd} 297.1000n {0*vdd} 396.0000n {0*vdd} 396.1000n {1*vdd})
vde3 de_c3 0 pwl(0.0000n {0*vdd} 99.0000n {0*vdd} 99.1000n {1*vdd} 297.0000n {1*vdd} 297.1000n {0*vdd} 396.0000n {0*vdd} 396.1000n {1*vdd})
vde4 de_c4 0 pwl(0.0000n {0*vdd} 99.0000n {0*vdd} 99.1000n {1*vdd} 297.0000n {1*vdd} 297.1000n {0*vdd} 396.0000n {0*vdd} 396.1000n {1*vdd})
vde5 de_c5 0 pwl(0.0000n {0*vdd} 99.0000n {0*vdd} 99.1000n {1*vdd} 297.0000n {1*vdd} 297.1000n {0*vdd} 396.0000n {0*vdd} 396.1000n {1*vdd})
vde6 de_c6 0 pwl(0.0000n {0*vdd} 99.0000n {0*vdd} 99.1000n {1*vdd} 297.0000n {1*vdd} 297.1000n {0*vdd} 396.0000n {0*vdd} 396.1000n {1*vdd})
vde7 de_c7 0 pwl(0.0000n {0*vdd} 99.0000n {0*vdd} 99.1000n {1*vdd} 198.0000n {1*vdd} 198.1000n {0*vdd} 297.0000n {0*vdd} 297.1000n {1*vdd} 396.0000n {1*vdd} 396.1000n {0*vdd})
xde de_c0 de_c1 de_c2 de_c3 de_c4 de_c5 de_c6 de_c7 tep ten vdd_dac 0 thdac
* the slicers on one input y, as in the lane
xpair yp yn tap tan tbp tbn ck qa qb vdd_slc 0 slicer_pair
xerr yp yn tep ten ck e vdd_slc 0 slicer_err
cqa qa 0 10f
cqb qb 0 10f
cqe e 0 10f
* input: vcm +- vd/2 through the CTLE's output resistance
.param vcm_y = {14/19*vdd}
bsp ysp 0 v = '{vcm_y} + v(vd)/2'
bsn ysn 0 v = '{vcm_y} - v(vd)/2'
rsp ysp yp 400
rsn ysn yn 400
cyp yp 0 40f
cyn yn 0 40f
vsel_a sel_a 0 pwl(0.0000n 0 24.1900n 0 24.2000n 1 49.1900n 1 49.2000n 0 123.1900n 0 123.2000n 1 148.1900n 1 148.2000n 0 222.1900n 0 222.2000n 1 247.1900n 1 247.2000n 0 321.1900n 0 321.2000n 1 346.1900n 1 346.2000n 0 420.1900n 0 420.2000n 1 445.1900n 1 445.2000n 0)
vsel_b sel_b 0 pwl(0.0000n 0 49.1900n 0 49.2000n 1 74.1900n 1 74.2000n 0 148.1900n 0 148.2000n 1 173.1900n 1 173.2000n 0 247.1900n 0 247.2000n 1 272.1900n 1 272.2000n 0 346.1900n 0 346.2000n 1 371.1900n 1 371.2000n 0 445.1900n 0 445.2000n 1 470.1900n 1 470.2000n 0)
vsel_e sel_e 0 pwl(0.0000n 0 74.1900n 0 74.2000n 1 123.1900n 1 123.2000n 0 173.1900n 0 173.2000n 1 222.1900n 1 222.2000n 0 272.1900n 0 272.2000n 1 321.1900n 1 321.2000n 0 371.1900n 0 371.2000n 1 420.1900n 1 420.2000n 0 470.1900n 0 470.2000n 1)
* step rate in mV/ns (= 1e6 V/s)
vrate rate 0 pwl(0.0000n 0.0 25.1000n 0.0 25.1200n 3333.333333333332 25.2800n 3333.333333333332 25.3000n 0.0 26.1000n 0.0 26.1200n 1960.7843137254893 26.2800n 1960.7843137254893 26.3000n 0.0 27.1000n 0.0 27.1200n 1153.4025374855821 27.2800n 1153.4025374855821 27.3000n 0.0 28.1000n 0.0 28.1200n 678.4720808738718 28.2800n 678.4720808738718 28.3000n 0.0 29.1000n 0.0 29.1200n 399.10122404345407 29.2800n 399.10122404345407 29.3000n 0.0 30.1000n 0.0 30.1200n 234.7654259079141 30.2800n 234.7654259079141 30.3000n 0.0 31.1000n 0.0 31.1200n 138.09730935759654 31.2800n 138.09730935759654 31.3000n 0.0 32.1000n 0.0 32.1200n 81.23371138682151 32.2800n 81.23371138682151 32.3000n 0.0 33.1000n 0.0 33.1200n 47.78453610989501 33.2800n 47.78453610989501 33.3000n 0.0 34.1000n 0.0 34.1200n 28.10855065287942 34.2800n 28.10855065287942 34.3000n 0.0 35.1000n 0.0 35.1200n 16.534441560517305 35.2800n 16.534441560517305 35.3000n 0.0 36.1000n 0.0 36.1200n 9.726142094421943 36.2800n 9.726142094421943 36.3000n 0.0 37.1000n 0.0 37.1200n 5.72126005554232 37.2800n 5.72126005554232 37.3000n 0.0 38.1000n 0.0 38.1200n 3.3654470914954824 38.2800n 3.3654470914954824 38.3000n 0.0 39.1000n 0.0 39.1200n 1.979674759703225 39.2800n 1.979674759703225 39.3000n 0.0 40.1000n 0.0 40.1200n 1.1645145645313089 40.2800n 1.1645145645313089 40.3000n 0.0 41.1000n 0.0 41.1200n 0.6850085673713582 41.2800n 0.6850085673713582 41.3000n 0.0 42.1000n 0.0 42.1200n 0.6850085673713582 42.2800n 0.6850085673713582 42.3000n 0.0 43.1000n 0.0 43.1200n 0.6850085673713582 43.2800n 0.6850085673713582 43.3000n 0.0 44.1000n 0.0 44.1200n 0.6850085673713582 44.2800n 0.6850085673713582 44.3000n 0.0 45.1000n 0.0 45.1200n 0.6850085673713582 45.2800n 0.6850085673713582 45.3000n 0.0 46.1000n 0.0 46.1200n 0.6850085673713582 46.2800n 0.6850085673713582 46.3000n 0.0 47.1000n 0.0 47.1200n 0.6850085673713582 47.2800n 0.6850085673713582 47.3000n 0.0 48.1000n 0.0 48.1200n 0.6850085673713582 48.2800n 0.6850085673713582 48.3000n 0.0 49.1000n 0.0 49.1200n 0.6850085673713582 49.2800n 0.6850085673713582 49.3000n 0.0 50.1000n 0.0 50.1200n 3333.333333333332 50.2800n 3333.333333333332 50.3000n 0.0 51.1000n 0.0 51.1200n 1960.7843137254893 51.2800n 1960.7843137254893 51.3000n 0.0 52.1000n 0.0 52.1200n 1153.4025374855821 52.2800n 1153.4025374855821 52.3000n 0.0 53.1000n 0.0 53.1200n 678.4720808738718 53.2800n 678.4720808738718 53.3000n 0.0 54.1000n 0.0 54.1200n 399.10122404345407 54.2800n 399.10122404345407 54.3000n 0.0 55.1000n 0.0 55.1200n 234.7654259079141 55.2800n 234.7654259079141 55.3000n 0.0 56.1000n 0.0 56.1200n 138.09730935759654 56.2800n 138.09730935759654 56.3000n 0.0 57.1000n 0.0 57.1200n 81.23371138682151 57.2800n 81.23371138682151 57.3000n 0.0 58.1000n 0.0 58.1200n 47.78453610989501 58.2800n 47.78453610989501 58.3000n 0.0 59.1000n 0.0 59.1200n 28.10855065287942 59.2800n 28.10855065287942 59.3000n 0.0 60.1000n 0.0 60.1200n 16.534441560517305 60.2800n 16.534441560517305 60.3000n 0.0 61.1000n 0.0 61.1200n 9.726142094421943 61.2800n 9.726142094421943 61.3000n 0.0 62.1000n 0.0 62.1200n 5.72126005554232 62.2800n 5.72126005554232 62.3000n 0.0 63.1000n 0.0 63.1200n 3.3654470914954824 63.2800n 3.3654470914954824 63.3000n 0.0 64.1000n 0.0 64.1200n 1.979674759703225 64.2800n 1.979674759703225 64.3000n 0.0 65.1000n 0.0 65.1200n 1.1645145645313089 65.2800n 1.1645145645313089 65.3000n 0.0 66.1000n 0.0 66.1200n 0.6850085673713582 66.2800n 0.6850085673713582 66.3000n 0.0 67.1000n 0.0 67.1200n 0.6850085673713582 67.2800n 0.6850085673713582 67.3000n 0.0 68.1000n 0.0 68.1200n 0.6850085673713582 68.2800n 0.6850085673713582 68.3000n 0.0 69.1000n 0.0 69.1200n 0.6850085673713582 69.2800n 0.6850085673713582 69.3000n 0.0 70.1000n 0.0 70.1200n 0.6850085673713582 70.2800n 0.6850085673713582 70.3000n 0.0 71.1000n 0.0 71.1200n 0.6850085673713582 71.2800n 0.6850085673713582 71.3000n 0.0 72.1000n 0.0 72.1200n 0.6850085673713582 72.2800n 0.6850085673713582 72.3000n 0.0 73.1000n 0.0 73.1200n 0.6850085673713582 73.2800n 0.6850085673713582 73.3000n 0.0 74.1000n 0.0 74.1200n 0.6850085673713582 74.2800n 0.6850085673713582 74.3000n 0.0 75.1000n 0.0 75.1200n 3333.333333333332 75.2800n 3333.333333333332 75.3000n 0.0 76.1000n 0.0 76.1200n 1960.7843137254893 76.2800n 1960.7843137254893 76.3000n 0.0 77.1000n 0.0 77.1200n 1153.4025374855821 77.2800n 1153.4025374855821 77.3000n 0.0 78.1000n 0.0 78.1200n 678.4720808738718 78.2800n 678.4720808738718 78.3000n 0.0 79.1000n 0.0 79.1200n 399.10122404345407 79.2800n 399.10122404345407 79.3000n 0.0 80.1000n 0.0 80.1200n 234.7654259079141 80.2800n 234.7654259079141 80.3000n 0.0 81.1000n 0.0 81.1200n 138.09730935759654 81.2800n 138.09730935759654 81.3000n 0.0 82.1000n 0.0 82.1200n 81.23371138682151 82.2800n 81.23371138682151 82.3000n 0.0 83.1000n 0.0 83.1200n 47.78453610989501 83.2800n 47.78453610989501 83.3000n 0.0 84.1000n 0.0 84.1200n 28.10855065287942 84.2800n 28.10855065287942 84.3000n 0.0 85.1000n 0.0 85.1200n 16.534441560517305 85.2800n 16.534441560517305 85.3000n 0.0 86.1000n 0.0 86.1200n 9.726142094421943 86.2800n 9.726142094421943 86.3000n 0.0 87.1000n 0.0 87.1200n 5.72126005554232 87.2800n 5.72126005554232 87.3000n 0.0 88.1000n 0.0 88.1200n 3.3654470914954824 88.2800n 3.3654470914954824 88.3000n 0.0 89.1000n 0.0 89.1200n 1.979674759703225 89.2800n 1.979674759703225 89.3000n 0.0 90.1000n 0.0 90.1200n 1.1645145645313089 90.2800n 1.1645145645313089 90.3000n 0.0 91.1000n 0.0 91.1200n 0.6850085673713582 91.2800n 0.6850085673713582 91.3000n 0.0 92.1000n 0.0 92.1200n 0.6850085673713582 92.2800n 0.6850085673713582 92.3000n 0.0 93.1000n 0.0 93.1200n 0.6850085673713582 93.2800n 0.6850085673713582 93.3000n 0.0 94.1000n 0.0 94.1200n 0.6850085673713582 94.2800n 0.6850085673713582 94.3000n 0.0 95.1000n 0.0 95.1200n 0.6850085673713582 95.2800n 0.6850085673713582 95.3000n 0.0 96.1000n 0.0 96.1200n 0.6850085673713582 96.2800n 0.6850085673713582 96.3000n 0.0 97.1000n 0.0 97.1200n 0.6850085673713582 97.2800n 0.6850085673713582 97.3000n 0.0 98.1000n 0.0 98.1200n 0.6850085673713582 98.2800n 0.6850085673713582 98.3000n 0.0 99.1000n 0.0 99.1200n 0.6850085673713582 99.2800n 0.6850085673713582 99.3000n 0.0 124.1000n 0.0 124.1200n 3333.333333333332 124.2800n 3333.333333333332 124.3000n 0.0 125.1000n 0.0 125.1200n 1960.7843137254893 125.2800n 1960.7843137254893 125.3000n 0.0 126.1000n 0.0 126.1200n 1153.4025374855821 126.2800n 1153.4025374855821 126.3000n 0.0 127.1000n 0.0 127.1200n 678.4720808738718 127.2800n 678.4720808738718 127.3000n 0.0 128.1000n 0.0 128.1200n 399.10122404345407 128.2800n 399.10122404345407 128.3000n 0.0 129.1000n 0.0 129.1200n 234.7654259079141 129.2800n 234.7654259079141 129.3000n 0.0 130.1000n 0.0 130.1200n 138.09730935759654 130.2800n 138.09730935759654 130.3000n 0.0 131.1000n 0.0 131.1200n 81.23371138682151 131.2800n 81.23371138682151 131.3000n 0.0 132.1000n 0.0 132.1200n 47.78453610989501 132.2800n 47.78453610989501 132.3000n 0.0 133.1000n 0.0 133.1200n 28.10855065287942 133.2800n 28.10855065287942 133.3000n 0.0 134.1000n 0.0 134.1200n 16.534441560517305 134.2800n 16.534441560517305 134.3000n 0.0 135.1000n 0.0 135.1200n 9.726142094421943 135.2800n 9.726142094421943 135.3000n 0.0 136.1000n 0.0 136.1200n 5.72126005554232 136.2800n 5.72126005554232 136.3000n 0.0 137.1000n 0.0 137.1200n 3.3654470914954824 137.2800n 3.3654470914954824 137.3000n 0.0 138.1000n 0.0 138.1200n 1.979674759703225 138.2800n 1.979674759703225 138.3000n 0.0 139.1000n 0.0 139.1200n 1.1645145645313089 139.2800n 1.1645145645313089 139.3000n 0.0 140.1000n 0.0 140.1200n 0.6850085673713582 140.2800n 0.6850085673713582 140.3000n 0.0 141.1000n 0.0 141.1200n 0.6850085673713582 141.2800n 0.6850085673713582 141.3000n 0.0 142.1000n 0.0 142.1200n 0.6850085673713582 142.2800n 0.6850085673713582 142.3000n 0.0 143.1000n 0.0 143.1200n 0.6850085673713582 143.2800n 0.6850085673713582 143.3000n 0.0 144.1000n 0.0 144.1200n 0.6850085673713582 144.2800n 0.6850085673713582 144.3000n 0.0 145.1000n 0.0 145.1200n 0.6850085673713582 145.2800n 0.6850085673713582 145.3000n 0.0 146.1000n 0.0 146.1200n 0.6850085673713582 146.2800n 0.6850085673713582 146.3000n 0.0 147.1000n 0.0 147.1200n 0.6850085673713582 147.2800n 0.6850085673713582 147.3000n 0.0 148.1000n 0.0 148.1200n 0.6850085673713582 148.2800n 0.6850085673713582 148.3000n 0.0 149.1000n 0.0 149.1200n 3333.333333333332 149.2800n 3333.333333333332 149.3000n 0.0 150.1000n 0.0 150.1200n 1960.7843137254893 150.2800n 1960.7843137254893 150.3000n 0.0 151.1000n 0.0 151.1200n 1153.4025374855821 151.2800n 1153.4025374855821 151.3000n 0.0 152.1000n 0.0 152.1200n 678.4720808738718 152.2800n 678.4720808738718 152.3000n 0.0 153.1000n 0.0 153.1200n 399.10122404345407 153.2800n 399.10122404345407 153.3000n 0.0 154.1000n 0.0 154.1200n 234.7654259079141 154.2800n 234.7654259079141 154.3000n 0.0 155.1000n 0.0 155.1200n 138.09730935759654 155.2800n 138.09730935759654 155.3000n 0.0 156.1000n 0.0 156.1200n 81.23371138682151 156.2800n 81.23371138682151 156.3000n 0.0 157.1000n 0.0 157.1200n 47.78453610989501 157.2800n 47.78453610989501 157.3000n 0.0 158.1000n 0.0 158.1200n 28.10855065287942 158.2800n 28.10855065287942 158.3000n 0.0 159.1000n 0.0 159.1200n 16.534441560517305 159.2800n 16.534441560517305 159.3000n 0.0 160.1000n 0.0 160.1200n 9.726142094421943 160.2800n 9.726142094421943 160.3000n 0.0 161.1000n 0.0 161.1200n 5.72126005554232 161.2800n 5.72126005554232 161.3000n 0.0 162.1000n 0.0 162.1200n 3.3654470914954824 162.2800n 3.3654470914954824 162.3000n 0.0 163.1000n 0.0 163.1200n 1.979674759703225 163.2800n 1.979674759703225 163.3000n 0.0 164.1000n 0.0 164.1200n 1.1645145645313089 164.2800n 1.1645145645313089 164.3000n 0.0 165.1000n 0.0 165.1200n 0.6850085673713582 165.2800n 0.6850085673713582 165.3000n 0.0 166.1000n 0.0 166.1200n 0.6850085673713582 166.2800n 0.6850085673713582 166.3000n 0.0 167.1000n 0.0 167.1200n 0.6850085673713582 167.2800n 0.6850085673713582 167.3000n 0.0 168.1000n 0.0 168.1200n 0.6850085673713582 168.2800n 0.6850085673713582 168.3000n 0.0 169.1000n 0.0 169.1200n 0.6850085673713582 169.2800n 0.6850085673713582 169.3000n 0.0 170.1000n 0.0 170.1200n 0.6850085673713582 170.2800n 0.6850085673713582 170.3000n 0.0 171.1000n 0.0 171.1200n 0.6850085673713582 171.2800n 0.6850085673713582 171.3000n 0.0 172.1000n 0.0 172.1200n 0.6850085673713582 172.2800n 0.6850085673713582 172.3000n 0.0 173.1000n 0.0 173.1200n 0.6850085673713582 173.2800n 0.6850085673713582 173.3000n 0.0 174.1000n 0.0 174.1200n 3333.333333333332 174.2800n 3333.333333333332 174.3000n 0.0 175.1000n 0.0 175.1200n 1960.7843137254893 175.2800n 1960.7843137254893 175.3000n 0.0 176.1000n 0.0 176.1200n 1153.4025374855821 176.2800n 1153.4025374855821 176.3000n 0.0 177.1000n 0.0 177.1200n 678.4720808738718 177.2800n 678.4720808738718 177.3000n 0.0 178.1000n 0.0 178.1200n 399.10122404345407 178.2800n 399.10122404345407 178.3000n 0.0 179.1000n 0.0 179.1200n 234.7654259079141 179.2800n 234.7654259079141 179.3000n 0.0 180.1000n 0.0 180.1200n 138.09730935759654 180.2800n 138.09730935759654 180.3000n 0.0 181.1000n 0.0 181.1200n 81.23371138682151 181.2800n 81.23371138682151 181.3000n 0.0 182.1000n 0.0 182.1200n 47.78453610989501 182.2800n 47.78453610989501 182.3000n 0.0 183.1000n 0.0 183.1200n 28.10855065287942 183.2800n 28.10855065287942 183.3000n 0.0 184.1000n 0.0 184.1200n 16.534441560517305 184.2800n 16.534441560517305 184.3000n 0.0 185.1000n 0.0 185.1200n 9.726142094421943 185.2800n 9.726142094421943 185.3000n 0.0 186.1000n 0.0 186.1200n 5.72126005554232 186.2800n 5.72126005554232 186.3000n 0.0 187.1000n 0.0 187.1200n 3.3654470914954824 187.2800n 3.3654470914954824 187.3000n 0.0 188.1000n 0.0 188.1200n 1.979674759703225 188.2800n 1.979674759703225 188.3000n 0.0 189.1000n 0.0 189.1200n 1.1645145645313089 189.2800n 1.1645145645313089 189.3000n 0.0 190.1000n 0.0 190.1200n 0.6850085673713582 190.2800n 0.6850085673713582 190.3000n 0.0 191.1000n 0.0 191.1200n 0.6850085673713582 191.2800n 0.6850085673713582 191.3000n 0.0 192.1000n 0.0 192.1200n 0.6850085673713582 192.2800n 0.6850085673713582 192.3000n 0.0 193.1000n 0.0 193.1200n 0.6850085673713582 193.2800n 0.6850085673713582 193.3000n 0.0 194.1000n 0.0 194.1200n 0.6850085673713582 194.2800n 0.6850085673713582 194.3000n 0.0 195.1000n 0.0 195.1200n 0.6850085673713582 195.2800n 0.6850085673713582 195.3000n 0.0 196.1000n 0.0 196.1200n 0.6850085673713582 196.2800n 0.6850085673713582 196.3000n 0.0 197.1000n 0.0 197.1200n 0.6850085673713582 197.2800n 0.6850085673713582 197.3000n 0.0 198.1000n 0.0 198.1200n 0.6850085673713582 198.2800n 0.6850085673713582 198.3000n 0.0 223.1000n 0.0 223.1200n 3333.333333333332 223.2800n 3333.333333333332 223.3000n 0.0 224.1000n 0.0 224.1200n 1960.7843137254893 224.2800n 1960.7843137254893 224.3000n 0.0 225.1000n 0.0 225.1200n 1153.4025374855821 225.2800n 1153.4025374855821 225.3000n 0.0 226.1000n 0.0 226.1200n 678.4720808738718 226.2800n 678.4720808738718 226.3000n 0.0 227.1000n 0.0 227.1200n 399.10122404345407 227.2800n 399.10122404345407 227.3000n 0.0 228.1000n 0.0 228.1200n 234.7654259079141 228.2800n 234.7654259079141 228.3000n 0.0 229.1000n 0.0 229.1200n 138.09730935759654 229.2800n 138.09730935759654 229.3000n 0.0 230.1000n 0.0 230.1200n 81.23371138682151 230.2800n 81.23371138682151 230.3000n 0.0 231.1000n 0.0 231.1200n 47.78453610989501 231.2800n 47.78453610989501 231.3000n 0.0 232.1000n 0.0 232.1200n 28.10855065287942 232.2800n 28.10855065287942 232.3000n 0.0 233.1000n 0.0 233.1200n 16.534441560517305 233.2800n 16.534441560517305 233.3000n 0.0 234.1000n 0.0 234.1200n 9.726142094421943 234.2800n 9.726142094421943 234.3000n 0.0 235.1000n 0.0 235.1200n 5.72126005554232 235.2800n 5.72126005554232 235.3000n 0.0 236.1000n 0.0 236.1200n 3.3654470914954824 236.2800n 3.3654470914954824 236.3000n 0.0 237.1000n 0.0 237.1200n 1.979674759703225 237.2800n 1.979674759703225 237.3000n 0.0 238.1000n 0.0 238.1200n 1.1645145645313089 238.2800n 1.1645145645313089 238.3000n 0.0 239.1000n 0.0 239.1200n 0.6850085673713582 239.2800n 0.6850085673713582 239.3000n 0.0 240.1000n 0.0 240.1200n 0.6850085673713582 240.2800n 0.6850085673713582 240.3000n 0.0 241.1000n 0.0 241.1200n 0.6850085673713582 241.2800n 0.6850085673713582 241.3000n 0.0 242.1000n 0.0 242.1200n 0.6850085673713582 242.2800n 0.6850085673713582 242.3000n 0.0 243.1000n 0.0 243.1200n 0.6850085673713582 243.2800n 0.6850085673713582 243.3000n 0.0 244.1000n 0.0 244.1200n 0.6850085673713582 244.2800n 0.6850085673713582 244.3000n 0.0 245.1000n 0.0 245.1200n 0.6850085673713582 245.2800n 0.6850085673713582 245.3000n 0.0 246.1000n 0.0 246.1200n 0.6850085673713582 246.2800n 0.6850085673713582 246.3000n 0.0 247.1000n 0.0 247.1200n 0.6850085673713582 247.2800n 0.6850085673713582 247.3000n 0.0 248.1000n 0.0 248.1200n 3333.333333333332 248.2800n 3333.333333333332 248.3000n 0.0 249.1000n 0.0 249.1200n 1960.7843137254893 249.2800n 1960.7843137254893 249.3000n 0.0 250.1000n 0.0 250.1200n 1153.4025374855821 250.2800n 1153.4025374855821 250.3000n 0.0 251.1000n 0.0 251.1200n 678.4720808738718 251.2800n 678.4720808738718 251.3000n 0.0 252.1000n 0.0 252.1200n 399.10122404345407 252.2800n 399.10122404345407 252.3000n 0.0 253.1000n 0.0 253.1200n 234.7654259079141 253.2800n 234.7654259079141 253.3000n 0.0 254.1000n 0.0 254.1200n 138.09730935759654 254.2800n 138.09730935759654 254.3000n 0.0 255.1000n 0.0 255.1200n 81.23371138682151 255.2800n 81.23371138682151 255.3000n 0.0 256.1000n 0.0 256.1200n 47.78453610989501 256.2800n 47.78453610989501 256.3000n 0.0 257.1000n 0.0 257.1200n 28.10855065287942 257.2800n 28.10855065287942 257.3000n 0.0 258.1000n 0.0 258.1200n 16.534441560517305 258.2800n 16.534441560517305 258.3000n 0.0 259.1000n 0.0 259.1200n 9.726142094421943 259.2800n 9.726142094421943 259.3000n 0.0 260.1000n 0.0 260.1200n 5.72126005554232 260.2800n 5.72126005554232 260.3000n 0.0 261.1000n 0.0 261.1200n 3.3654470914954824 261.2800n 3.3654470914954824 261.3000n 0.0 262.1000n 0.0 262.1200n 1.979674759703225 262.2800n 1.979674759703225 262.3000n 0.0 263.1000n 0.0 263.1200n 1.1645145645313089 263.2800n 1.1645145645313089 263.3000n 0.0 264.1000n 0.0 264.1200n 0.6850085673713582 264.2800n 0.6850085673713582 264.3000n 0.0 265.1000n 0.0 265.1200n 0.6850085673713582 265.2800n 0.6850085673713582 265.3000n 0.0 266.1000n 0.0 266.1200n 0.6850085673713582 266.2800n 0.6850085673713582 266.3000n 0.0 267.1000n 0.0 267.1200n 0.6850085673713582 267.2800n 0.6850085673713582 267.3000n 0.0 268.1000n 0.0 268.1200n 0.6850085673713582 268.2800n 0.6850085673713582 268.3000n 0.0 269.1000n 0.0 269.1200n 0.6850085673713582 269.2800n 0.6850085673713582 269.3000n 0.0 270.1000n 0.0 270.1200n 0.6850085673713582 270.2800n 0.6850085673713582 270.3000n 0.0 271.1000n 0.0 271.1200n 0.6850085673713582 271.2800n 0.6850085673713582 271.3000n 0.0 272.1000n 0.0 272.1200n 0.6850085673713582 272.2800n 0.6850085673713582 272.3000n 0.0 273.1000n 0.0 273.1200n 3333.333333333332 273.2800n 3333.333333333332 273.3000n 0.0 274.1000n 0.0 274.1200n 1960.7843137254893 274.2800n 1960.7843137254893 274.3000n 0.0 275.1000n 0.0 275.1200n 1153.4025374855821 275.2800n 1153.4025374855821 275.3000n 0.0 276.1000n 0.0 276.1200n 678.4720808738718 276.2800n 678.4720808738718 276.3000n 0.0 277.1000n 0.0 277.1200n 399.10122404345407 277.2800n 399.10122404345407 277.3000n 0.0 278.1000n 0.0 278.1200n 234.7654259079141 278.2800n 234.7654259079141 278.3000n 0.0 279.1000n 0.0 279.1200n 138.09730935759654 279.2800n 138.09730935759654 279.3000n 0.0 280.1000n 0.0 280.1200n 81.23371138682151 280.2800n 81.23371138682151 280.3000n 0.0 281.1000n 0.0 281.1200n 47.78453610989501 281.2800n 47.78453610989501 281.3000n 0.0 282.1000n 0.0 282.1200n 28.10855065287942 282.2800n 28.10855065287942 282.3000n 0.0 283.1000n 0.0 283.1200n 16.534441560517305 283.2800n 16.534441560517305 283.3000n 0.0 284.1000n 0.0 284.1200n 9.726142094421943 284.2800n 9.726142094421943 284.3000n 0.0 285.1000n 0.0 285.1200n 5.72126005554232 285.2800n 5.72126005554232 285.3000n 0.0 286.1000n 0.0 286.1200n 3.3654470914954824 286.2800n 3.3654470914954824 286.3000n 0.0 287.1000n 0.0 287.1200n 1.979674759703225 287.2800n 1.979674759703225 287.3000n 0.0 288.1000n 0.0 288.1200n 1.1645145645313089 288.2800n 1.1645145645313089 288.3000n 0.0 289.1000n 0.0 289.1200n 0.6850085673713582 289.2800n 0.6850085673713582 289.3000n 0.0 290.1000n 0.0 290.1200n 0.6850085673713582 290.2800n 0.6850085673713582 290.3000n 0.0 291.1000n 0.0 291.1200n 0.6850085673713582 291.2800n 0.6850085673713582 291.3000n 0.0 292.1000n 0.0 292.1200n 0.6850085673713582 292.2800n 0.6850085673713582 292.3000n 0.0 293.1000n 0.0 293.1200n 0.6850085673713582 293.2800n 0.6850085673713582 293.3000n 0.0 294.1000n 0.0 294.1200n 0.6850085673713582 294.2800n 0.6850085673713582 294.3000n 0.0 295.1000n 0.0 295.1200n 0.6850085673713582 295.2800n 0.6850085673713582 295.3000n 0.0 296.1000n 0.0 296.1200n 0.6850085673713582 296.2800n 0.6850085673713582 296.3000n 0.0 297.1000n 0.0 297.1200n 0.6850085673713582 297.2800n 0.6850085673713582 297.3000n 0.0 322.1000n 0.0 322.1200n 3333.333333333332 322.2800n 3333.333333333332 322.3000n 0.0 323.1000n 0.0 323.1200n 1960.7843137254893 323.2800n 1960.7843137254893 323.3000n 0.0 324.1000n 0.0 324.1200n 1153.4025374855821 324.2800n 1153.4025374855821 324.3000n 0.0 325.1000n 0.0 325.1200n 678.4720808738718 325.2800n 678.4720808738718 325.3000n 0.0 326.1000n 0.0 326.1200n 399.10122404345407 326.2800n 399.10122404345407 326.3000n 0.0 327.1000n 0.0 327.1200n 234.7654259079141 327.2800n 234.7654259079141 327.3000n 0.0 328.1000n 0.0 328.1200n 138.09730935759654 328.2800n 138.09730935759654 328.3000n 0.0 329.1000n 0.0 329.1200n 81.23371138682151 329.2800n 81.23371138682151 329.3000n 0.0 330.1000n 0.0 330.1200n 47.78453610989501 330.2800n 47.78453610989501 330.3000n 0.0 331.1000n 0.0 331.1200n 28.10855065287942 331.2800n 28.10855065287942 331.3000n 0.0 332.1000n 0.0 332.1200n 16.534441560517305 332.2800n 16.534441560517305 332.3000n 0.0 333.1000n 0.0 333.1200n 9.726142094421943 333.2800n 9.726142094421943 333.3000n 0.0 334.1000n 0.0 334.1200n 5.72126005554232 334.2800n 5.72126005554232 334.3000n 0.0 335.1000n 0.0 335.1200n 3.3654470914954824 335.2800n 3.3654470914954824 335.3000n 0.0 336.1000n 0.0 336.1200n 1.979674759703225 336.2800n 1.979674759703225 336.3000n 0.0 337.1000n 0.0 337.1200n 1.1645145645313089 337.2800n 1.1645145645313089 337.3000n 0.0 338.1000n 0.0 338.1200n 0.6850085673713582 338.2800n 0.6850085673713582 338.3000n 0.0 339.1000n 0.0 339.1200n 0.6850085673713582 339.2800n 0.6850085673713582 339.3000n 0.0 340.1000n 0.0 340.1200n 0.6850085673713582 340.2800n 0.6850085673713582 340.3000n 0.0 341.1000n 0.0 341.1200n 0.6850085673713582 341.2800n 0.6850085673713582 341.3000n 0.0 342.1000n 0.0 342.1200n 0.6850085673713582 342.2800n 0.6850085673713582 342.3000n 0.0 343.1000n 0.0 343.1200n 0.6850085673713582 343.2800n 0.6850085673713582 343.3000n 0.0 344.1000n 0.0 344.1200n 0.6850085673713582 344.2800n 0.6850085673713582 344.3000n 0.0 345.1000n 0.0 345.1200n 0.6850085673713582 345.2800n 0.6850085673713582 345.3000n 0.0 346.1000n 0.0 346.1200n 0.6850085673713582 346.2800n 0.6850085673713582 346.3000n 0.0 347.1000n 0.0 347.1200n 3333.333333333332 347.2800n 3333.333333333332 347.3000n 0.0 348.1000n 0.0 348.1200n 1960.7843137254893 348.2800n 1960.7843137254893 348.3000n 0.0 349.1000n 0.0 349.1200n 1153.4025374855821 349.2800n 1153.4025374855821 349.3000n 0.0 350.1000n 0.0 350.1200n 678.4720808738718 350.2800n 678.4720808738718 350.3000n 0.0 351.1000n 0.0 351.1200n 399.10122404345407 351.2800n 399.10122404345407 351.3000n 0.0 352.1000n 0.0 352.1200n 234.7654259079141 352.2800n 234.7654259079141 352.3000n 0.0 353.1000n 0.0 353.1200n 138.09730935759654 353.2800n 138.09730935759654 353.3000n 0.0 354.1000n 0.0 354.1200n 81.23371138682151 354.2800n 81.23371138682151 354.3000n 0.0 355.1000n 0.0 355.1200n 47.78453610989501 355.2800n 47.78453610989501 355.3000n 0.0 356.1000n 0.0 356.1200n 28.10855065287942 356.2800n 28.10855065287942 356.3000n 0.0 357.1000n 0.0 357.1200n 16.534441560517305 357.2800n 16.534441560517305 357.3000n 0.0 358.1000n 0.0 358.1200n 9.726142094421943 358.2800n 9.726142094421943 358.3000n 0.0 359.1000n 0.0 359.1200n 5.72126005554232 359.2800n 5.72126005554232 359.3000n 0.0 360.1000n 0.0 360.1200n 3.3654470914954824 360.2800n 3.3654470914954824 360.3000n 0.0 361.1000n 0.0 361.1200n 1.979674759703225 361.2800n 1.979674759703225 361.3000n 0.0 362.1000n 0.0 362.1200n 1.1645145645313089 362.2800n 1.1645145645313089 362.3000n 0.0 363.1000n 0.0 363.1200n 0.6850085673713582 363.2800n 0.6850085673713582 363.3000n 0.0 364.1000n 0.0 364.1200n 0.6850085673713582 364.2800n 0.6850085673713582 364.3000n 0.0 365.1000n 0.0 365.1200n 0.6850085673713582 365.2800n 0.6850085673713582 365.3000n 0.0 366.1000n 0.0 366.1200n 0.6850085673713582 366.2800n 0.6850085673713582 366.3000n 0.0 367.1000n 0.0 367.1200n 0.6850085673713582 367.2800n 0.6850085673713582 367.3000n 0.0 368.1000n 0.0 368.1200n 0.6850085673713582 368.2800n 0.6850085673713582 368.3000n 0.0 369.1000n 0.0 369.1200n 0.6850085673713582 369.2800n 0.6850085673713582 369.3000n 0.0 370.1000n 0.0 370.1200n 0.6850085673713582 370.2800n 0.6850085673713582 370.3000n 0.0 371.1000n 0.0 371.1200n 0.6850085673713582 371.2800n 0.6850085673713582 371.3000n 0.0 372.1000n 0.0 372.1200n 3333.333333333332 372.2800n 3333.333333333332 372.3000n 0.0 373.1000n 0.0 373.1200n 1960.7843137254893 373.2800n 1960.7843137254893 373.3000n 0.0 374.1000n 0.0 374.1200n 1153.4025374855821 374.2800n 1153.4025374855821 374.3000n 0.0 375.1000n 0.0 375.1200n 678.4720808738718 375.2800n 678.4720808738718 375.3000n 0.0 376.1000n 0.0 376.1200n 399.10122404345407 376.2800n 399.10122404345407 376.3000n 0.0 377.1000n 0.0 377.1200n 234.7654259079141 377.2800n 234.7654259079141 377.3000n 0.0 378.1000n 0.0 378.1200n 138.09730935759654 378.2800n 138.09730935759654 378.3000n 0.0 379.1000n 0.0 379.1200n 81.23371138682151 379.2800n 81.23371138682151 379.3000n 0.0 380.1000n 0.0 380.1200n 47.78453610989501 380.2800n 47.78453610989501 380.3000n 0.0 381.1000n 0.0 381.1200n 28.10855065287942 381.2800n 28.10855065287942 381.3000n 0.0 382.1000n 0.0 382.1200n 16.534441560517305 382.2800n 16.534441560517305 382.3000n 0.0 383.1000n 0.0 383.1200n 9.726142094421943 383.2800n 9.726142094421943 383.3000n 0.0 384.1000n 0.0 384.1200n 5.72126005554232 384.2800n 5.72126005554232 384.3000n 0.0 385.1000n 0.0 385.1200n 3.3654470914954824 385.2800n 3.3654470914954824 385.3000n 0.0 386.1000n 0.0 386.1200n 1.979674759703225 386.2800n 1.979674759703225 386.3000n 0.0 387.1000n 0.0 387.1200n 1.1645145645313089 387.2800n 1.1645145645313089 387.3000n 0.0 388.1000n 0.0 388.1200n 0.6850085673713582 388.2800n 0.6850085673713582 388.3000n 0.0 389.1000n 0.0 389.1200n 0.6850085673713582 389.2800n 0.6850085673713582 389.3000n 0.0 390.1000n 0.0 390.1200n 0.6850085673713582 390.2800n 0.6850085673713582 390.3000n 0.0 391.1000n 0.0 391.1200n 0.6850085673713582 391.2800n 0.6850085673713582 391.3000n 0.0 392.1000n 0.0 392.1200n 0.6850085673713582 392.2800n 0.6850085673713582 392.3000n 0.0 393.1000n 0.0 393.1200n 0.6850085673713582 393.2800n 0.6850085673713582 393.3000n 0.0 394.1000n 0.0 394.1200n 0.6850085673713582 394.2800n 0.6850085673713582 394.3000n 0.0 395.1000n 0.0 395.1200n 0.6850085673713582 395.2800n 0.6850085673713582 395.3000n 0.0 396.1000n 0.0 396.1200n 0.6850085673713582 396.2800n 0.6850085673713582 396.3000n 0.0 421.1000n 0.0 421.1200n 3333.333333333332 421.2800n 3333.333333333332 421.3000n 0.0 422.1000n 0.0 422.1200n 1960.7843137254893 422.2800n 1960.7843137254893 422.3000n 0.0 423.1000n 0.0 423.1200n 1153.4025374855821 423.2800n 1153.4025374855821 423.3000n 0.0 424.1000n 0.0 424.1200n 678.4720808738718 424.2800n 678.4720808738718 424.3000n 0.0 425.1000n 0.0 425.1200n 399.10122404345407 425.2800n 399.10122404345407 425.3000n 0.0 426.1000n 0.0 426.1200n 234.7654259079141 426.2800n 234.7654259079141 426.3000n 0.0 427.1000n 0.0 427.1200n 138.09730935759654 427.2800n 138.09730935759654 427.3000n 0.0 428.1000n 0.0 428.1200n 81.23371138682151 428.2800n 81.23371138682151 428.3000n 0.0 429.1000n 0.0 429.1200n 47.78453610989501 429.2800n 47.78453610989501 429.3000n 0.0 430.1000n 0.0 430.1200n 28.10855065287942 430.2800n 28.10855065287942 430.3000n 0.0 431.1000n 0.0 431.1200n 16.534441560517305 431.2800n 16.534441560517305 431.3000n 0.0 432.1000n 0.0 432.1200n 9.726142094421943 432.2800n 9.726142094421943 432.3000n 0.0 433.1000n 0.0 433.1200n 5.72126005554232 433.2800n 5.72126005554232 433.3000n 0.0 434.1000n 0.0 434.1200n 3.3654470914954824 434.2800n 3.3654470914954824 434.3000n 0.0 435.1000n 0.0 435.1200n 1.979674759703225 435.2800n 1.979674759703225 435.3000n 0.0 436.1000n 0.0 436.1200n 1.1645145645313089 436.2800n 1.1645145645313089 436.3000n 0.0 437.1000n 0.0 437.1200n 0.6850085673713582 437.2800n 0.6850085673713582 437.3000n 0.0 438.1000n 0.0 438.1200n 0.6850085673713582 438.2800n 0.6850085673713582 438.3000n 0.0 439.1000n 0.0 439.1200n 0.6850085673713582 439.2800n 0.6850085673713582 439.3000n 0.0 440.1000n 0.0 440.1200n 0.6850085673713582 440.2800n 0.6850085673713582 440.3000n 0.0 441.1000n 0.0 441.1200n 0.6850085673713582 441.2800n 0.6850085673713582 441.3000n 0.0 442.1000n 0.0 442.1200n 0.6850085673713582 442.2800n 0.6850085673713582 442.3000n 0.0 443.1000n 0.0 443.1200n 0.6850085673713582 443.2800n 0.6850085673713582 443.3000n 0.0 444.1000n 0.0 444.1200n 0.6850085673713582 444.2800n 0.6850085673713582 444.3000n 0.0 445.1000n 0.0 445.1200n 0.6850085673713582 445.2800n 0.6850085673713582 445.3000n 0.0 446.1000n 0.0 446.1200n 3333.333333333332 446.2800n 3333.333333333332 446.3000n 0.0 447.1000n 0.0 447.1200n 1960.7843137254893 447.2800n 1960.7843137254893 447.3000n 0.0 448.1000n 0.0 448.1200n 1153.4025374855821 448.2800n 1153.4025374855821 448.3000n 0.0 449.1000n 0.0 449.1200n 678.4720808738718 449.2800n 678.4720808738718 449.3000n 0.0 450.1000n 0.0 450.1200n 399.10122404345407 450.2800n 399.10122404345407 450.3000n 0.0 451.1000n 0.0 451.1200n 234.7654259079141 451.2800n 234.7654259079141 451.3000n 0.0 452.1000n 0.0 452.1200n 138.09730935759654 452.2800n 138.09730935759654 452.3000n 0.0 453.1000n 0.0 453.1200n 81.23371138682151 453.2800n 81.23371138682151 453.3000n 0.0 454.1000n 0.0 454.1200n 47.78453610989501 454.2800n 47.78453610989501 454.3000n 0.0 455.1000n 0.0 455.1200n 28.10855065287942 455.2800n 28.10855065287942 455.3000n 0.0 456.1000n 0.0 456.1200n 16.534441560517305 456.2800n 16.534441560517305 456.3000n 0.0 457.1000n 0.0 457.1200n 9.726142094421943 457.2800n 9.726142094421943 457.3000n 0.0 458.1000n 0.0 458.1200n 5.72126005554232 458.2800n 5.72126005554232 458.3000n 0.0 459.1000n 0.0 459.1200n 3.3654470914954824 459.2800n 3.3654470914954824 459.3000n 0.0 460.1000n 0.0 460.1200n 1.979674759703225 460.2800n 1.979674759703225 460.3000n 0.0 461.1000n 0.0 461.1200n 1.1645145645313089 461.2800n 1.1645145645313089 461.3000n 0.0 462.1000n 0.0 462.1200n 0.6850085673713582 462.2800n 0.6850085673713582 462.3000n 0.0 463.1000n 0.0 463.1200n 0.6850085673713582 463.2800n 0.6850085673713582 463.3000n 0.0 464.1000n 0.0 464.1200n 0.6850085673713582 464.2800n 0.6850085673713582 464.3000n 0.0 465.1000n 0.0 465.1200n 0.6850085673713582 465.2800n 0.6850085673713582 465.3000n 0.0 466.1000n 0.0 466.1200n 0.6850085673713582 466.2800n 0.6850085673713582 466.3000n 0.0 467.1000n 0.0 467.1200n 0.6850085673713582 467.2800n 0.6850085673713582 467.3000n 0.0 468.1000n 0.0 468.1200n 0.6850085673713582 468.2800n 0.6850085673713582 468.3000n 0.0 469.1000n 0.0 469.1200n 0.6850085673713582 469.2800n 0.6850085673713582 469.3000n 0.0 470.1000n 0.0 470.1200n 0.6850085673713582 470.2800n 0.6850085673713582 470.3000n 0.0 471.1000n 0.0 471.1200n 3333.333333333332 471.2800n 3333.333333333332 471.3000n 0.0 472.1000n 0.0 472.1200n 1960.7843137254893 472.2800n 1960.7843137254893 472.3000n 0.0 473.1000n 0.0 473.1200n 1153.4025374855821 473.2800n 1153.4025374855821 473.3000n 0.0 474.1000n 0.0 474.1200n 678.4720808738718 474.2800n 678.4720808738718 474.3000n 0.0 475.1000n 0.0 475.1200n 399.10122404345407 475.2800n 399.10122404345407 475.3000n 0.0 476.1000n 0.0 476.1200n 234.7654259079141 476.2800n 234.7654259079141 476.3000n 0.0 477.1000n 0.0 477.1200n 138.09730935759654 477.2800n 138.09730935759654 477.3000n 0.0 478.1000n 0.0 478.1200n 81.23371138682151 478.2800n 81.23371138682151 478.3000n 0.0 479.1000n 0.0 479.1200n 47.78453610989501 479.2800n 47.78453610989501 479.3000n 0.0 480.1000n 0.0 480.1200n 28.10855065287942 480.2800n 28.10855065287942 480.3000n 0.0 481.1000n 0.0 481.1200n 16.534441560517305 481.2800n 16.534441560517305 481.3000n 0.0 482.1000n 0.0 482.1200n 9.726142094421943 482.2800n 9.726142094421943 482.3000n 0.0 483.1000n 0.0 483.1200n 5.72126005554232 483.2800n 5.72126005554232 483.3000n 0.0 484.1000n 0.0 484.1200n 3.3654470914954824 484.2800n 3.3654470914954824 484.3000n 0.0 485.1000n 0.0 485.1200n 1.979674759703225 485.2800n 1.979674759703225 485.3000n 0.0 486.1000n 0.0 486.1200n 1.1645145645313089 486.2800n 1.1645145645313089 486.3000n 0.0 487.1000n 0.0 487.1200n 0.6850085673713582 487.2800n 0.6850085673713582 487.3000n 0.0 488.1000n 0.0 488.1200n 0.6850085673713582 488.2800n 0.6850085673713582 488.3000n 0.0 489.1000n 0.0 489.1200n 0.6850085673713582 489.2800n 0.6850085673713582 489.3000n 0.0 490.1000n 0.0 490.1200n 0.6850085673713582 490.2800n 0.6850085673713582 490.3000n 0.0 491.1000n 0.0 491.1200n 0.6850085673713582 491.2800n 0.6850085673713582 491.3000n 0.0 492.1000n 0.0 492.1200n 0.6850085673713582 492.2800n 0.6850085673713582 492.3000n 0.0 493.1000n 0.0 493.1200n 0.6850085673713582 493.2800n 0.6850085673713582 493.3000n 0.0 494.1000n 0.0 494.1200n 0.6850085673713582 494.2800n 0.6850085673713582 494.3000n 0.0 495.1000n 0.0 495.1200n 0.6850085673713582 495.2800n 0.6850085673713582 495.3000n 0.0)
* integrator: 1 pF, dvd/dt = -rate * sign(q - vdd/2) of the selected slicer
cint vd 0 1p
bint 0 vd i = '1e-6*v(rate)*(v(sel_a)*tanh(20*({vdd}/2-v(qa))) + v(sel_b)*tanh(20*({vdd}/2-v(qb))) + v(sel_e)*tanh(20*({vdd}/2-v(e))))'
rint vd 0 1e12
.ic v(vd)=0
.tran 20p 495.5000n
.meas tran thr_a_v_0 avg v(vd) from=41.5000n to=49.5000n
.meas tran thr_a_mv_0 param='1000*thr_a_v_0'
.meas tran thr_b_v_0 avg v(vd) from=66.5000n to=74.5000n
.meas tran thr_b_mv_0 param='1000*thr_b_v_0'
.meas tran thr_e_v_0 avg v(vd) from=91.5000n to=99.5000n
.meas tran thr_e_mv_0 param='1000*thr_e_v_0'
.meas tran thr_a_v_1 avg v(vd) from=140.5000n to=148.5000n
.meas tran thr_a_mv_1 param='1000*thr_a_v_1'
.meas tran thr_b_v_1 avg v(vd) from=165.5000n to=173.5000n
.meas tran thr_b_mv_1 param='1000*thr_b_v_1'
.meas tran thr_e_v_1 avg v(vd) from=190.5000n to=198.5000n
.meas tran thr_e_mv_1 param='1000*thr_e_v_1'
.meas tran thr_a_v_2 avg v(vd) from=239.5000n to=247.5000n
.meas tran thr_a_mv_2 param='1000*thr_a_v_2'
.meas tran thr_b_v_2 avg v(vd) from=264.5000n to=272.5000n
.meas tran thr_b_mv_2 param='1000*thr_b_v_2'
.meas tran thr_e_v_2 avg v(vd) from=289.5000n to=297.5000n
.meas tran thr_e_mv_2 param='1000*thr_e_v_2'
.meas tran thr_a_v_3 avg v(vd) from=338.5000n to=346.5000n
.meas tran thr_a_mv_3 param='1000*thr_a_v_3'
.meas tran thr_b_v_3 avg v(vd) from=363.5000n to=371.5000n
.meas tran thr_b_mv_3 param='1000*thr_b_v_3'
.meas tran thr_e_v_3 avg v(vd) from=388.5000n to=396.5000n
.meas tran thr_e_mv_3 param='1000*thr_e_v_3'
.meas tran thr_a_v_4 avg v(vd) from=437.5000n to=445.5000n
.meas tran thr_a_mv_4 param='1000*thr_a_v_4'
.meas tran thr_b_v_4 avg v(vd) from=462.5000n to=470.5000n
.meas tran thr_b_mv_4 param='1000*thr_b_v_4'
.meas tran thr_e_v_4 avg v(vd) from=487.5000n to=495.5000n
.meas tran thr_e_mv_4 param='1000*thr_e_v_4'
* summary
.meas tran off_a_mv param='thr_a_mv_0'
.meas tran off_b_mv param='thr_b_mv_0'
.meas tran off_e_mv param='thr_e_mv_0'
.meas tran step_a_mv param='(thr_a_mv_2-thr_a_mv_3)/255'
.meas tran step_b_mv param='(thr_b_mv_3-thr_b_mv_2)/255'
.meas tran step_e_mv param='(thr_e_mv_2-thr_e_mv_3)/255'
.meas tran err_step_ratio param='step_e_mv/(0.5*(step_a_mv+step_b_mv))'
.meas tran range_lo_a_mv param='thr_a_mv_3'
.meas tran range_hi_a_mv param='thr_a_mv_2'
.meas tran range_lo_b_mv param='thr_b_mv_2'
.meas tran range_hi_b_mv param='thr_b_mv_3'
.meas tran carry_step_a_mv param='thr_a_mv_0-thr_a_mv_1'
.meas tran carry_step_b_mv param='thr_b_mv_1-thr_b_mv_0'
.meas tran carry_step_e_mv param='thr_e_mv_0-thr_e_mv_1'
.meas tran end_step_a_mv param='thr_a_mv_2-thr_a_mv_4'
.meas tran end_step_b_mv param='thr_b_mv_4-thr_b_mv_2'
.meas tran range_lo_e_mv param='thr_e_mv_3'
.meas tran range_hi_e_mv param='thr_e_mv_2'
.meas tran end_step_e_mv param='thr_e_mv_2-thr_e_mv_4'
.end
