energy: whole macro at tt, 16 accesses of random data, half writes and half reads, code 7
.include ../spice/queltra_leaves.spice
.include ../spice/queltra.spice
.include sg13g2_stdcell.spice
.include ../build/stimulus/random.inc
.include macro.inc

.param trim0=1 trim1=1 trim2=1
.csparam supply={vdd}
.save v(clk) i(vmacro)

.control
tran 0.1n 190n

* sixteen whole cycles, from the first access's clock edge to the edge after the last
meas tran charge integ i(vmacro) from=25n to=185n

* no charge drawn means the supply is not the macro's, so no figure is printed
if charge < -1e-15
  let energy = -charge*$&supply/16*1e12
  echo "energy_pj = $&energy"
else
  echo "energy: the macro drew no charge from vmacro"
end
.endc
