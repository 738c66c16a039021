* serializer_load
.subckt serializer_load vss vdd in_p in_n

* clock inverters of the serializer
xinv_p1 in_p vss vss vdd vdd y_p1 sky130_fd_sc_hd__clkinv_8
xinv_p2 in_p vss vss vdd vdd y_p2 sky130_fd_sc_hd__clkinv_8
xinv_n1 in_n vss vss vdd vdd y_n1 sky130_fd_sc_hd__clkinv_8
xinv_n2 in_n vss vss vdd vdd y_n2 sky130_fd_sc_hd__clkinv_8

* estimated wire load, 300 um a side
cwire_p in_p vss 30f
cwire_n in_n vss 30f
.ends serializer_load
