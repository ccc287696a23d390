* ==============================================================================
* op_hold.sp  operating point with the detector outputs at their idle levels
* ==============================================================================
* DF low enables the slew tail, the tail lifts GATE, and GATE holds DF low; DB and SW close a
* like loop through the pull-up. The operating point search can run into either loop and fail
* on every homotopy, though the circuit's own point has DB and DF at VDD and SW at VSS (design
* notes 16). They are held there for the operating point only: ngspice releases an initial
* condition at the first time step, so the transient runs on from that point by itself. The
* step bench counts any trip before the first code edge. Included by the benches whose
* supplies stand at t = 0.
.ic v(xdut.db)={vdd} v(xdut.sw)=0 v(xdut.df)={vdd}
