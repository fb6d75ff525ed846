# Input transition and output load of the spec's SDC (spec/signoff.yaml sdc: input_transition_ns,
# output_load_pf); both are table points of the 1.2 V corners, so the arc delay is a table entry.
# tests/test_34_sta.py checks these values against the spec.
set_input_transition 0.1 [get_ports in]
set_load 0.005 [get_ports out]
