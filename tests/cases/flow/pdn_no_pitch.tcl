add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -offset {13.570}
