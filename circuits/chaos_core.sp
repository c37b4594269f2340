.subckt chaos_core x y vc vshift vstart preset lclk sample vdda wake trk_a trk_b sel_a sel_b lift_a lift_b dvdd vss
xmap x y vc vdda wake vss map_cell
xhold y x vshift vstart preset lclk sample trk_a trk_b sel_a sel_b lift_a lift_b dvdd vss th_pair
.ends
