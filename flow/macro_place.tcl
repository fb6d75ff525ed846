# Place the hard macro at ERAS_MACRO_LOCATION (um, lower-left corner), unrotated, and fix it.
lassign $::env(ERAS_MACRO_LOCATION) x y
place_macro -macro_name $::env(ERAS_MACRO_INSTANCE) -location [list $x $y] -orientation R0
