let q1_collectors_ma = 1e3 * (i(v.xa.vq1_0_c) + i(v.xa.vq1_1_c) + i(v.xa.vq1_2_c) + i(v.xa.vq1_3_c))
print q1_collectors_ma
