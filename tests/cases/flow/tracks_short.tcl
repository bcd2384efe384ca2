make_tracks li1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185
