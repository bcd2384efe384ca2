make_tracks met1 -x_offset 0.185 -x_pitch wide -y_offset 0.185 -y_pitch 0.37
