.subckt quad ifx_p ifx_n lo_q_p lo_q_n out_p out_n vss

* out nodes are on the inner diffusions of the even-finger devices to keep their capacitance low
xm1 out_p lo_q_p ifx_p vss sg13_lv_nmos w=20u l=0.13u ng=8
xm2 out_p lo_q_n ifx_n vss sg13_lv_nmos w=20u l=0.13u ng=8
xm3 out_n lo_q_p ifx_n vss sg13_lv_nmos w=20u l=0.13u ng=8
xm4 out_n lo_q_n ifx_p vss sg13_lv_nmos w=20u l=0.13u ng=8

.ends quad
