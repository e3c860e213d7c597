[[spec]]
name = "case_area"
figure = "rasinel_case_area.area_um2"
max = 52.6176
