# Routing tracks, counted from the die origin. Metal1/3/5 horizontal at y = k*0.42,
# Metal2/4 vertical at x = 0.24 + i*0.48: the pin grid of apc_sg13g2 cells placed in a
# core whose origin is a multiple of 0.48 in x and of 0.42 in y.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
