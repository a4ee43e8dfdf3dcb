// ------------------------------------------------------------------
// kos_model_tb.sv   file-driven harness of the modulator model
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module kos_model_tb;

    localparam real HALF_PERIOD_NS = 1000.0 / 35.2 / 2.0;
    localparam int  RESET_CYCLES   = 2;

    logic       clk;
    logic       rst;
    real        x;
    logic       y1;
    logic [6:0] t;

    kos_model model (
        .CLK (clk),
        .RST (rst),
        .X   (x),
        .Y1  (y1),
        .T   (t)
    );

    string  x_path, codes_path;
    integer x_file, codes_file, status;
    int     record, d2;
    real    value;
    real    inputs [$];

    task automatic cycle;
        #(HALF_PERIOD_NS) clk = 1'b1;
        #(HALF_PERIOD_NS) clk = 1'b0;
    endtask

    initial begin
        clk = 1'b0;
        rst = 1'b1;
        x   = 0.0;

        // ------------------------------------------------------------------
        // Input record
        // ------------------------------------------------------------------

        if (!$value$plusargs("x=%s", x_path))
            $fatal(1, "no input file given (+x=FILE)");
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "no output file given (+codes=FILE)");
        if (!$value$plusargs("record=%d", record))
            record = 0;
        if (record < 0)
            $fatal(1, "record length must not be negative");

        x_file = $fopen(x_path, "r");
        if (x_file == 0)
            $fatal(1, "%s: cannot open the input file", x_path);
        status = $fscanf(x_file, "%g", value);
        while (status == 1) begin
            inputs.push_back(value);
            status = $fscanf(x_file, "%g", value);
        end
        if (!$feof(x_file))
            $fatal(1, "%s: value %0d is not a number", x_path, inputs.size() + 1);
        $fclose(x_file);
        if (inputs.size() == 0)
            $fatal(1, "%s: no input values", x_path);
        if (record > 0 && inputs.size() % record != 0)
            $fatal(1, "%s: %0d values are not a whole number of %0d-sample records", x_path,
                   inputs.size(), record);

        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0)
            $fatal(1, "%s: cannot write the codes", codes_path);

        // ------------------------------------------------------------------
        // Conversion
        // ------------------------------------------------------------------

        // Each line holds the codes strobed before the edge that samples
        // its X, as kos_digital registers them.
        for (int n = 0; n < inputs.size(); n++) begin
            if (n == 0 || (record > 0 && n % record == 0)) begin
                rst = 1'b1;
                repeat (RESET_CYCLES) cycle();
            end
            #(HALF_PERIOD_NS / 2.0);
            rst = 1'b0;
            x   = inputs[n];
            d2  = $countones(t);
            $fwrite(codes_file, "%0d %0d\n", y1, d2);
            #(HALF_PERIOD_NS / 2.0) clk = 1'b1;
            #(HALF_PERIOD_NS) clk = 1'b0;
        end

        $fclose(codes_file);
        $finish;
    end

endmodule
