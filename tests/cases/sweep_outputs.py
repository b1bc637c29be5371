"""Sweep outputs for the table reader's tests"""

# wrdata of two vectors, the scale repeated before each
WRDATA_TWO = """\
 0.000000e+00  1.000000e-06  0.000000e+00  2.000000e-15
 2.000000e-02  1.500000e-06  2.000000e-02  2.500000e-15
"""

WRDATA_SHORT_LINE = """\
 0.000000e+00  1.000000e-06  0.000000e+00  2.000000e-15
 2.000000e-02  1.500000e-06  2.000000e-02
"""

WRDATA_GARBLED = """\
 0.000000e+00  1.000000e-06  0.000000e+00  2.000000e-15
 2.000000e-02  nan-ish  2.000000e-02  2.500000e-15
"""

TABLE_COLUMNS = "l_um,vgs_v,vth_v,id_ua_per_um,gm_id_per_v,gm_gds,cgg_ff_per_um,ft_ghz\n"

TABLE_TWO_ROWS = TABLE_COLUMNS + """\
0.13,1.0,0.45,229.2,3.135,10.15,1.832,62.47
0.35,1.0,0.3473,118.4,4.988,37.76,4.009,17.04
"""

TABLE_MISSING_FIELD = TABLE_COLUMNS + """\
0.13,1.0,0.45,229.2,3.135,10.15,62.47
"""

TABLE_GARBLED = TABLE_COLUMNS + """\
0.13,1.0,0.45,229.2,3.135,10.15,1.83x,62.47
"""
