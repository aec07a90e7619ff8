* fixture of the small hierarchy
xdut vdd 0 out atavist_quad
