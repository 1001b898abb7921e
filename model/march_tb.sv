// Self-checking March C- testbench of the remora-well model at 20 MHz.
module march_tb;
    timeunit 1ns;
    timeprecision 1ps;

    localparam int WORDS = 16;
    localparam int BITS = 16;
    localparam int STDERR = 32'h8000_0002;
    localparam real HIGH_NS = 25.0;
    localparam real LOW_NS = 25.0;
    localparam real SAMPLE_NS = 0.001;  // Q is compared 1 ps after CLK falls, so an edge at the fall counts
    localparam logic [BITS-1:0] ZEROS = '0;
    localparam logic [BITS-1:0] ONES = '1;

    logic CLK = 0;
    logic WE = 0;
    logic [3:0] A = '0;
    logic [BITS-1:0] D = '0;
    logic [BITS-1:0] Q;
    logic [2:0] CODE;
    real VDD;

    int code;
    int vdd_mv;
    int errors = 0;

    remora_well dut (.*);

    // The simulator's run report goes to stdout at exit, so it is turned off, and the run ends
    // without $finish, whose message would follow the closing line.
    initial $c("Verilated::threadContextp()->quiet(true);");

    function automatic void stop(string message);
        $fdisplay(STDERR, "march_tb: %s", message);
        $fatal(1, "march_tb stopped");
    endfunction

    // ARGUMENTS
    function automatic bit is_digit(byte character);
        return character inside {["0":"9"]};
    endfunction

    function automatic void read_arguments();
        string text;

        if (!$value$plusargs("code=%s", text)) stop("no +code= given");
        if (text.len() != 1 || !(text[0] inside {["0":"7"]})) stop($sformatf("code '%s' is not 0 to 7", text));
        code = text.atoi();

        // Two decimals, as the tester steps the supply.
        if (!$value$plusargs("vdd=%s", text)) stop("no +vdd= given");
        if (text.len() < 4 || text.len() > 5 || text[text.len() - 3] != ".")
            stop($sformatf("supply '%s' is not volts with two decimals", text));
        for (int i = 0; i < text.len(); i++)
            if (i != text.len() - 3 && !is_digit(text[i])) stop($sformatf("supply '%s' is not volts with two decimals", text));
        vdd_mv = int'(text.atoreal() * 1000.0);
        if (vdd_mv == 0) stop("supply of 0 V");
    endfunction

    // CYCLES
    task automatic clock();
        #(LOW_NS / 2) CLK = 1;
        #(HIGH_NS) CLK = 0;
        #(SAMPLE_NS);
    endtask

    task automatic write(int word, logic [BITS-1:0] data);
        WE = 1;
        A = 4'(word);
        D = data;
        clock();
        #(LOW_NS / 2 - SAMPLE_NS);
    endtask

    task automatic read(int word, logic [BITS-1:0] expected);
        WE = 0;
        A = 4'(word);
        clock();
        for (int column = 0; column < BITS; column++) begin
            if (Q[column] !== expected[column]) begin
                if (!(dut.q_cause[column] inside {"read", "write", "sense", "access"}))
                    stop($sformatf("word %0d bit %0d is wrong with no cause", word, column));
                $display("fail word %0d bit %0d expected %0d got %0d cause %s",
                         word, column, expected[column], Q[column], dut.q_cause[column]);
                errors++;
            end
        end
        #(LOW_NS / 2 - SAMPLE_NS);
    endtask

    // MARCH C-
    initial begin
        read_arguments();
        CODE = 3'(code);
        VDD = real'(vdd_mv) / 1000.0;

        for (int word = 0; word < WORDS; word++) write(word, ZEROS);
        for (int word = 0; word < WORDS; word++) begin read(word, ZEROS); write(word, ONES); end
        for (int word = 0; word < WORDS; word++) begin read(word, ONES); write(word, ZEROS); end
        for (int word = WORDS - 1; word >= 0; word--) begin read(word, ZEROS); write(word, ONES); end
        for (int word = WORDS - 1; word >= 0; word--) begin read(word, ONES); write(word, ZEROS); end
        for (int word = 0; word < WORDS; word++) read(word, ZEROS);

        $display("march code %0d vdd %0d.%02d errors %0d", code, vdd_mv / 1000, vdd_mv % 1000 / 10, errors);
    end

endmodule
