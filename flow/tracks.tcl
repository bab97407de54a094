# The platform's pitches miss the cells' pin grid, which slows routing.
# Metal1 to Metal5 take the cell pitch instead (0.48 across, 0.42 up).
source $::env(PLATFORM_DIR)/make_tracks.tcl

set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
foreach name {Metal1 Metal2 Metal3 Metal4 Metal5} {
  odb::dbTrackGrid_destroy [$block findTrackGrid [$tech findLayer $name]]
  make_tracks $name -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
