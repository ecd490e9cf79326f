delay_rise 6.393824e-07 delay_fall 8.125344e-07 transition_rise 5.695840e-07 transition_fall 4.333887e-07 cap_rise 3.8030999999999997 cap_fall 3.8004999999999995 window 4.278564e-05
