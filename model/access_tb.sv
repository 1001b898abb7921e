// Access-time check of the remora-well model: the replica's path from CLK to Q, without the word line.
module access_tb;
    timeunit 1ns;
    timeprecision 1ps;

    localparam real HIGH_NS = 25.0;
    localparam real LOW_NS = 25.0;
    localparam real SUPPLY_V = 1.60;
    localparam real EXPECTED_NS = 2.54;    // 0.52 + 0.78 + 0.21 + 1.03 ns in the test's file, CLK_WL's 0.47 ns left out
    localparam real TOLERANCE_NS = 0.001;
    localparam int WORD = 5;
    localparam logic [15:0] PATTERN = 16'hA5A5;

    logic CLK = 0;
    logic WE = 0;
    logic [3:0] A = '0;
    logic [15:0] D = '0;
    logic [15:0] Q;
    logic [2:0] CODE = '0;
    real VDD = SUPPLY_V;

    real rise_ns;
    real q_change_ns = -1.0;
    real q_delay_ns;
    bit passed;

    remora_well dut (.*);

    // The edge is awaited in a process because a bare always @(Q) missed its time here.
    initial forever begin
        @(Q);
        q_change_ns = $realtime;
    end

    task automatic cycle(logic write, logic [15:0] data);
        WE = write;
        A = 4'(WORD);
        D = data;
        #(LOW_NS / 2) CLK = 1;
        rise_ns = $realtime;
        #(HIGH_NS) CLK = 0;
        #(LOW_NS / 2);
    endtask

    // WRITE, THEN THE TIMED READ
    initial begin
        cycle(1, PATTERN);
        q_change_ns = -1.0;
        cycle(0, '0);
        q_delay_ns = q_change_ns - rise_ns;

        passed = Q == PATTERN
              && q_change_ns >= 0.0
              && (dut.access_ns - EXPECTED_NS) <= TOLERANCE_NS && (EXPECTED_NS - dut.access_ns) <= TOLERANCE_NS
              && (q_delay_ns - EXPECTED_NS) <= TOLERANCE_NS && (EXPECTED_NS - q_delay_ns) <= TOLERANCE_NS;
        $display("%s access_ns %0.3f q_delay_ns %0.3f expected_ns %0.3f q %h",
                 passed ? "PASS" : "FAIL", dut.access_ns, q_change_ns >= 0.0 ? q_delay_ns : -1.0, EXPECTED_NS, Q);
        if (!passed) $fatal(1, "access check failed");
        $finish;
    end

endmodule
