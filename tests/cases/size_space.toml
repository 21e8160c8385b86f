# A small space for the tests of the sizing search, on Nx = 10 alone so that its op table stays small.
[input_pair]
nx = [10]
parallel = [2, 3]

[cascode]
nx = [10]
parallel = [2]

[degeneration]
w_um = [40.0, 45.0, 50.0]
l_um = [0.5]

[load]
w_um = [12.0]
l_um = [1.8, 2.0, 2.2]

[tail]
max_ma = [16.0, 18.0, 20.0]
base_units = [8]
