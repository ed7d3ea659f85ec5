* A deliberately broken TAR netlist for the runner's bad-input test: the device model does not
* exist, so ngspice must report an error and the runner must leave no result file.
.subckt tar_rs rf b gnd
XQ1 gnd b rf gnd npn99X Nx=2
.ends tar_rs
.subckt tar_std rf b gnd
XQ1 rf b gnd gnd npn99X Nx=2
.ends tar_std
