// a model that does not compile: an assignment without a value (tests/characterise.rs)
`include "disciplines.vams"

module iref100n(VDD, VSS, IOUT);
  inout VDD, VSS, IOUT;
  electrical VDD, VSS, IOUT;
  real iref;

  analog begin
    iref = ;
    I(IOUT, VSS) <+ iref;
  end
endmodule
