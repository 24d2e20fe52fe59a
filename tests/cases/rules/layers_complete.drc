activ_drw = get_polygons(1, 0)
gatpoly_drw = get_polygons(5, 0)
cont_drw = get_polygons(6, 0)
metal1_drw = get_polygons(8, 0)
metal1_pin = get_polygons(8, 2)
metal1_text = labels(8, 25)
via1_drw = get_polygons(19, 0)
metal2_drw = get_polygons(10, 0)
psd_drw = get_polygons(14, 0)
nwell_drw = get_polygons(31, 0)
prboundary_drw = get_polygons(189, 0)
