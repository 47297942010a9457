// ----------------------------------------------------------------------
// check.vh
// Output check shared by the model testbenches.
// ----------------------------------------------------------------------

  integer checks, failures;

  task check;
    input       expected;
    input [255:0] label;
    begin
      #1;
      checks = checks + 1;
      if (Y === expected)
        $display("ok   %0s", label);
      else begin
        $display("FAIL %0s: Y is %b, expected %b", label, Y, expected);
        failures = failures + 1;
      end
    end
  endtask
