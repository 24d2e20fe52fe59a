metal1_drw = get_polygons(8, 0)
metal2_drw = get_polygons(10, 0)
