# routing tracks, the platform's except Metal1 to Metal3

# Metal3 follows the kit's technology LEF (0.42 um from y = 0) instead of the platform's 0.48 um.
# A row is nine of these pitches, so the VBN and VBP pins stay on a track in every row and flip
# as long as the core starts on the grid (check_grid.tcl makes sure).
# Metal1 takes the kit's 0.42 um for the same reason. On the platform's 0.48 um its tracks cross
# each row at another height, and a DOE gate in some rows found no access to its input pins.
# Metal2 follows the kit's 0.48 um too instead of the platform's 0.42 um, because our signal pins
# cover a track of that grid and the core starts on a whole site.
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 3.48 -y_offset 0.0 -y_pitch 0.48
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
