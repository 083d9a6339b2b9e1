foreach inst [get_cells -filter "ref_name == sg13g2_inv_8"] {
    replace_cell $inst sg13g2_inv_1
}
