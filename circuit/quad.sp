.subckt quad ifx_p ifx_n lo_q_p lo_q_n out_p out_n vss

* out nodes are on the inner diffusions of the even-finger devices to keep their capacitance low.
* l=0.2u is used because its threshold is about 50 mv below that of l=0.13u at ss, which buys out node headroom.
xm1 out_p lo_q_p ifx_p vss sg13_lv_nmos w=8u l=0.13u ng=4   ; 6 ua/um at the crossing
xm2 out_p lo_q_n ifx_n vss sg13_lv_nmos w=8u l=0.13u ng=4
xm3 out_n lo_q_p ifx_n vss sg13_lv_nmos w=8u l=0.13u ng=4
xm4 out_n lo_q_n ifx_p vss sg13_lv_nmos w=8u l=0.13u ng=4

.ends quad
