// prints no figure
module prints_nothing;
    initial $finish;
endmodule
