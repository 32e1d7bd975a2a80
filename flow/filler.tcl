# decap and plain filler, ahead of the router
filler_placement -prefix FILLER_DECAP_ {sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1}
check_placement
