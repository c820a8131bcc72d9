// Interpolator controls back to a code, with the glitch-free stepping rules asserted.
module interp_decode #(parameter string NAME = "data") (
  input  logic        clk,
  input  logic        check,          // stepping rules apply from the first word out of reset
  input  logic [15:0] therm,
  input  logic        sign_i,
  input  logic        sign_q,
  output logic [5:0]  code,
  output logic        valid
);

  // DECODE
  // Units are on from unit 0 up, and the signs give the quadrant.
  int         units;
  logic [1:0] quadrant;
  int         step;

  always_comb begin
    units = $countones(therm);
    case ({sign_i, sign_q})
      2'b11:   quadrant = 2'd0;
      2'b01:   quadrant = 2'd1;
      2'b00:   quadrant = 2'd2;
      default: quadrant = 2'd3;
    endcase
    step  = quadrant[0] ? 16 - units : units;
    valid = !$isunknown({therm, sign_i, sign_q}) && therm == 16'((32'd1 << units) - 1)
            && step >= 0 && step < 16;
    code  = 6'(16 * quadrant + step);
  end

  // STEPPING RULES
  // At most one code a word. A step moves exactly one unit, and a sign only changes
  // where its pair carries no unit on one side of the step.
  logic [15:0] therm_last;
  logic        sign_i_last, sign_q_last;
  logic [5:0]  code_last;
  int          units_last;
  int          violations = 0;

  always_ff @(posedge clk) begin
    if (check) begin
      assert (valid) else begin
        violations <= violations + 1;
        $display("assertion: %s interpolator: controls %h %b%b are no code", NAME, therm, sign_i, sign_q);
      end
      if (valid) begin
        assert (code == code_last || code == 6'(code_last + 1) || code == 6'(code_last - 1)) else begin
          violations <= violations + 1;
          $display("assertion: %s interpolator: code %0d to %0d in one word", NAME, code_last, code);
        end
        assert ($countones(therm ^ therm_last) == (code != code_last ? 1 : 0)) else begin
          violations <= violations + 1;
          $display("assertion: %s interpolator: %0d units moved from code %0d to %0d", NAME,
                 $countones(therm ^ therm_last), code_last, code);
        end
        assert ((sign_i == sign_i_last || units == 16 || units_last == 16)
                && (sign_q == sign_q_last || units == 0 || units_last == 0)) else begin
          violations <= violations + 1;
          $display("assertion: %s interpolator: a sign moved under a loaded pair at code %0d", NAME, code);
        end
      end
    end
    therm_last  <= therm;
    sign_i_last <= sign_i;
    sign_q_last <= sign_q;
    code_last   <= code;
    units_last  <= units;
  end

endmodule
