make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
# The platform's Metal2 grid (pitch 0.42 from x = 0) misses the hitmr pins' Via1 sites, which
# lie at 0.48 um steps from each cell's origin. Run Metal2 at 0.48 um from the rows' origin
# instead, so that every cell placed on a site lands on the grid.
set row_x [lindex [[lindex [[ord::get_db_block] getRows] 0] getOrigin] 0]
set metal2_offset [ord::dbu_to_microns [expr { $row_x % [ord::microns_to_dbu 0.48] }]]
make_tracks Metal2 -x_offset $metal2_offset -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 3.48 -y_offset 0.0 -y_pitch 0.48
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
