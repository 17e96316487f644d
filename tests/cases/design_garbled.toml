# design_garbled.toml  Test case: not TOML at all

[design
name = kd1s_k8
paths = 8 8
