# Rows are cut around the macro with a halo (ERAS_MACRO_HALO, um in x and y) so that no
# standard cell, filler or Metal1 follow-pin rail lands on it.  The kit's standard cells carry
# their own ties: there is no tap or endcap cell to insert.
lassign $::env(ERAS_MACRO_HALO) halo_x halo_y
cut_rows -halo_width_x $halo_x -halo_width_y $halo_y
