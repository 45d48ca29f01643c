// prints a known failure count
module prints_failures;
    initial begin
        $display("failures = 3");
        $finish;
    end
endmodule
