// OPCRAB behavioural model: tri-state PFD + charge pump.
// OpenVAF has no event statements, so each PFD flip-flop is a continuous
// master-slave pair with D = 1: the master m charges to 1 while its clock is
// low, the slave q copies m while the clock is high (so q rises at the clock
// edge), and the reset (both slaves high, delayed by treset) clears both.
// Level-sensitive, so no time-step can miss an edge.  Fitted figures: gain
// (icp), mismatch against output voltage (mis0, mis1), compliance (vsat),
// minimum pulse width (treset), leakage (ileak).
`include "constants.vams"
`include "disciplines.vams"

module opcrab_va(vdd, vss, ref, div, cpout);
inout vdd, vss, ref, div, cpout;
electrical vdd, vss, ref, div, cpout;
electrical mu, qu, md, qd, rst;

parameter real icp    = 75e-6;   // nominal pump current [A]
parameter real mis0   = 0.0;     // (Iup-Idn)/I at vmid
parameter real mis1   = 0.0;     // d((Iup-Idn)/I)/dV [1/V]
parameter real mis2   = 0.0;     // d2((Iup-Idn)/I)/dV2 [1/V^2]
parameter real vmid   = 0.6;     // centre of the span [V]
parameter real vsat   = 0.04;    // compliance knee [V]
parameter real treset = 0.5e-9;  // reset delay ~ minimum pulse width [s]
parameter real tsw    = 10e-12;  // state switching time [s]
parameter real ileak  = 0.0;     // output leakage out of cpout [A]
parameter real vth    = 0.6;     // logic threshold [V]

real cr, cd, r, iup, idn, vo, vs, m, x;

analog function real sg; input x; real x; sg = 0.5*(1+tanh(x)); endfunction

analog begin
  vs = V(vdd, vss);
  vo = V(cpout, vss);
  cr = sg(40*(V(ref, vss)-vth));
  cd = sg(40*(V(div, vss)-vth));
  r  = sg(40*(V(rst, vss)-0.5));
  // master: to 1 while clock low and no reset; cleared by reset
  I(mu, vss) <+ -((1-cr)*(1-r)*(1-V(mu, vss)) - r*V(mu, vss))/1k + ddt(V(mu, vss))*tsw/1k;
  I(md, vss) <+ -((1-cd)*(1-r)*(1-V(md, vss)) - r*V(md, vss))/1k + ddt(V(md, vss))*tsw/1k;
  // slave: copies master while clock high; cleared by reset
  I(qu, vss) <+ -(cr*(1-r)*(V(mu, vss)-V(qu, vss)) - r*V(qu, vss))/1k + ddt(V(qu, vss))*tsw/1k;
  I(qd, vss) <+ -(cd*(1-r)*(V(md, vss)-V(qd, vss)) - r*V(qd, vss))/1k + ddt(V(qd, vss))*tsw/1k;
  // reset: AND of the slaves through a first-order delay (50 % at ~treset)
  I(rst, vss) <+ (V(rst, vss) - sg(40*(V(qu, vss)-0.5))*sg(40*(V(qd, vss)-0.5)))/1k
                 + ddt(V(rst, vss))*treset/0.69/1k;
  // pump: mismatch polynomial in V, compliance at both rails
  x = vo - vmid;
  m = mis0 + mis1*x + mis2*x*x;
  iup = icp*(1 + 0.5*m) * (1 - exp(-max(vs-vo, 0)/vsat));
  idn = icp*(1 - 0.5*m) * (1 - exp(-max(vo, 0)/vsat));
  I(vdd, cpout) <+ iup*sg(20*(V(qu, vss)-0.5));
  I(cpout, vss) <+ idn*sg(20*(V(qd, vss)-0.5)) + ileak;
end
endmodule
