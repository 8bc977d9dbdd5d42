# INPUTS ON THE WEST EDGE
# Each pin lies between two rails, clear of the via stacks where the rails meet the ring.
place_pin -pin_name {t[0]} -layer Metal3 -location {0.5 13.02} -pin_size {1.0 0.2}
place_pin -pin_name {t[1]} -layer Metal3 -location {0.5 16.80} -pin_size {1.0 0.2}
place_pin -pin_name {t[2]} -layer Metal3 -location {0.5 20.58} -pin_size {1.0 0.2}
place_pin -pin_name {t[3]} -layer Metal3 -location {0.5 24.36} -pin_size {1.0 0.2}
place_pin -pin_name {ld} -layer Metal3 -location {0.5 28.14} -pin_size {1.0 0.2}
place_pin -pin_name {rst_n} -layer Metal3 -location {0.5 31.92} -pin_size {1.0 0.2}

# OUTPUTS ON THE EAST EDGE
place_pin -pin_name {out[0]} -layer Metal3 -location {51.34 12.60} -pin_size {1.0 0.2}
place_pin -pin_name {out[1]} -layer Metal3 -location {51.34 13.86} -pin_size {1.0 0.2}
place_pin -pin_name {out[2]} -layer Metal3 -location {51.34 16.38} -pin_size {1.0 0.2}
place_pin -pin_name {out[3]} -layer Metal3 -location {51.34 17.64} -pin_size {1.0 0.2}
place_pin -pin_name {out[4]} -layer Metal3 -location {51.34 20.16} -pin_size {1.0 0.2}
place_pin -pin_name {out[5]} -layer Metal3 -location {51.34 21.42} -pin_size {1.0 0.2}
place_pin -pin_name {out[6]} -layer Metal3 -location {51.34 23.94} -pin_size {1.0 0.2}
place_pin -pin_name {out[7]} -layer Metal3 -location {51.34 25.20} -pin_size {1.0 0.2}
place_pin -pin_name {out[8]} -layer Metal3 -location {51.34 27.72} -pin_size {1.0 0.2}
place_pin -pin_name {out[9]} -layer Metal3 -location {51.34 28.98} -pin_size {1.0 0.2}
place_pin -pin_name {out[10]} -layer Metal3 -location {51.34 31.50} -pin_size {1.0 0.2}
place_pin -pin_name {out[11]} -layer Metal3 -location {51.34 32.76} -pin_size {1.0 0.2}
place_pin -pin_name {out[12]} -layer Metal3 -location {51.34 35.28} -pin_size {1.0 0.2}
place_pin -pin_name {out[13]} -layer Metal3 -location {51.34 36.54} -pin_size {1.0 0.2}
place_pin -pin_name {out[14]} -layer Metal3 -location {51.34 39.06} -pin_size {1.0 0.2}
