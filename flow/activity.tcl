# In conversion the weight word, reset and test inputs hold still, start is held high, and each
# decision input toggles at most once a cycle (half a transition a cycle on average).
set_power_activity -input -activity 0.1
set_power_activity -input_ports [get_ports {w[*] rst_n start test test_pair test_side}] -activity 0.0
set_power_activity -input_ports [get_ports {decision_high decision_low}] -activity 0.5
