// Real-number model of the remora-well macro at one trim code and supply.
module remora_well (
    input  logic        CLK,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  logic [2:0]  CODE,
    input  real         VDD
);
    timeunit 1ns;
    timeprecision 1ps;

    localparam int WORDS = 16;
    localparam int BITS = 16;
    localparam int CODES = 8;
    localparam int STDERR = 32'h8000_0002;

    // The fit prints this delay where the periphery does not work at a code and supply. A read with
    // any such delay never reaches Q, so it is not scheduled.
    localparam real NEVER_NS = 1.0e9;

    // PARAMETER TABLES
    // Supply records hold the read path at each code and supply: the periphery's delays, the
    // bitline and the lognormal fit of the cells' read current.
    typedef struct {
        real clk_wl_ns;        // CLK to the selected word line
        real clk_dwl_ns;       // CLK to the dummy word line
        real dwl_trip_ns;      // dummy word line to the replica inverter's trip
        real trip_sae_ns;      // trip to SAE
        real sae_q_ns;         // SAE to Q
        real bitline_ff;       // effective bitline capacitance
        real read_log_mean;    // mean of ln(read current / 1 uA)
        real read_log_sigma;   // standard deviation of ln(read current / 1 uA)
    } supply_record_t;

    // Cell records come from one loaded column at each code and supply.
    typedef struct {
        real read_mean_mv;     // butterfly sweeps, signed read SNM
        real read_sigma_mv;    // butterfly sweeps
        real write_mean_ua;    // N-curve sweeps, write-trip current
        real write_sigma_ua;   // N-curve sweeps
    } cell_record_t;

    supply_record_t supplies[int];   // by code and supply, see record_key
    cell_record_t cell_records[int]; // by code and supply
    real offset_mv[BITS];            // offset search on the die's 16 sense amplifiers side by side
    bit offset_found[BITS];

    // OPERATING POINT
    real clk_wl_ns, clk_dwl_ns, dwl_trip_ns, trip_sae_ns, sae_q_ns, bitline_ff;
    real read_log_mean, read_log_sigma;
    real read_mean_mv, read_sigma_mv, write_mean_ua, write_sigma_ua;
    bit periphery_works;
    real window_ns;                  // selected word line on when SAE fires
    real access_ns;                  // CLK to Q
    bit cells_only;                  // +cells_only=1: every read sensed right and in time
    int access_margin_pct;           // +access_margin=P: access lengthened by P % before it meets CLK falling

    // CELLS
    logic [BITS-1:0] memory[WORDS];
    string cell_cause[WORDS][BITS];  // "read" or "write" from a flip or a failed write, until a good write
    real z_read[WORDS][BITS];
    real z_write[WORDS][BITS];
    real z_current[WORDS][BITS];

    // OUTPUT
    logic [BITS-1:0] sensed;
    string sensed_cause[BITS];
    string q_cause[BITS];            // what set each Q bit, for the testbenches
    bit read_pending;
    int unsigned reads;
    real rise_ns;

    function automatic void stop(string message);
        $fdisplay(STDERR, "remora_well: %s", message);
        $fatal(1, "remora_well stopped");
    endfunction

    // TEXT FIELDS
    function automatic void split_fields(string line, ref string fields[$]);
        string field = "";
        fields.delete();
        for (int i = 0; i <= line.len(); i++) begin
            if (i == line.len() || line[i] inside {" ", "\t", "\n", "\r"}) begin
                if (field.len() > 0) fields.push_back(field);
                field = "";
            end else begin
                field = {field, line.substr(i, i)};
            end
        end
    endfunction

    function automatic int skip_digits(string text, int i);
        while (i < text.len() && text[i] inside {["0":"9"]}) i++;
        return i;
    endfunction

    // Decimal or exponent notation only, so that nan, inf and hexadecimal never pass.
    function automatic bit is_number(string text);
        int i = 0;
        int mantissa_end;
        int digits;
        if (i < text.len() && text[i] inside {"+", "-"}) i++;
        mantissa_end = skip_digits(text, i);
        digits = mantissa_end - i;
        i = mantissa_end;
        if (i < text.len() && text[i] == ".") begin
            mantissa_end = skip_digits(text, i + 1);
            digits += mantissa_end - i - 1;
            i = mantissa_end;
        end
        if (digits == 0) return 0;
        if (i < text.len() && text[i] inside {"e", "E"}) begin
            i++;
            if (i < text.len() && text[i] inside {"+", "-"}) i++;
            if (skip_digits(text, i) == i) return 0;
            i = skip_digits(text, i);
        end
        return i == text.len();
    endfunction

    function automatic real number(string where, string name, string text);
        real value;
        if (!is_number(text)) stop($sformatf("%s: %s '%s' is not a number", where, name, text));
        value = text.atoreal();
        if (value != value || value - value != 0.0)
            stop($sformatf("%s: %s '%s' is not finite", where, name, text));
        return value;
    endfunction

    // Delays, currents and sigmas cannot be negative, nor a capacitance or a supply zero.
    function automatic real not_negative(string where, string name, string text);
        real value = number(where, name, text);
        if (value < 0.0) stop($sformatf("%s: %s %s is negative", where, name, text));
        return value;
    endfunction

    function automatic real positive(string where, string name, string text);
        real value = number(where, name, text);
        if (value <= 0.0) stop($sformatf("%s: %s %s is not above 0", where, name, text));
        return value;
    endfunction

    function automatic int whole(string where, string name, string text, int highest);
        if (text.len() == 0 || text.len() > 3 || skip_digits(text, 0) != text.len())
            stop($sformatf("%s: %s '%s' is not a whole number", where, name, text));
        if (text.atoi() > highest)
            stop($sformatf("%s: %s %s is above %0d", where, name, text, highest));
        return text.atoi();
    endfunction

    function automatic int millivolts(real volts);
        return int'(volts * 1000.0);
    endfunction

    function automatic int record_key(int code, int supply_mv);
        return code * 100_000 + supply_mv;
    endfunction

    function automatic string volts_text(int supply_mv);
        return $sformatf("%0d.%03d", supply_mv / 1000, supply_mv % 1000);
    endfunction

    // PARAMETER FILE
    function automatic void load_parameters(string path);
        int file;
        int line_number = 0;
        string line;
        string fields[$];
        string where;
        int supply_mv;
        int code;
        int column;
        bit supply_found[int];

        file = $fopen(path, "r");
        if (file == 0) stop($sformatf("cannot open parameter file '%s'", path));

        while ($fgets(line, file) > 0) begin
            line_number++;
            where = $sformatf("%s:%0d", path, line_number);
            split_fields(line, fields);
            if (fields.size() == 0 || fields[0][0] == "#") continue;

            case (fields[0])
                "supply": begin
                    if (fields.size() != 11) stop($sformatf("%s: supply record has %0d fields, not 11", where, fields.size()));
                    code = whole(where, "code", fields[1], CODES - 1);
                    supply_mv = millivolts(positive(where, "supply", fields[2]));
                    if (supplies.exists(record_key(code, supply_mv)))
                        stop($sformatf("%s: second supply record for code %0d at %s V", where, code, fields[2]));
                    supplies[record_key(code, supply_mv)] = '{
                        clk_wl_ns:      not_negative(where, "CLK to word line", fields[3]),
                        clk_dwl_ns:     not_negative(where, "CLK to dummy word line", fields[4]),
                        dwl_trip_ns:    not_negative(where, "dummy word line to trip", fields[5]),
                        trip_sae_ns:    not_negative(where, "trip to SAE", fields[6]),
                        sae_q_ns:       not_negative(where, "SAE to Q", fields[7]),
                        bitline_ff:     positive(where, "bitline capacitance", fields[8]),
                        read_log_mean:  number(where, "read current log mean", fields[9]),
                        read_log_sigma: not_negative(where, "read current log sigma", fields[10])
                    };
                    supply_found[supply_mv] = 1;
                end
                "cell": begin
                    if (fields.size() != 7) stop($sformatf("%s: cell record has %0d fields, not 7", where, fields.size()));
                    code = whole(where, "code", fields[1], CODES - 1);
                    supply_mv = millivolts(positive(where, "supply", fields[2]));
                    if (cell_records.exists(record_key(code, supply_mv)))
                        stop($sformatf("%s: second cell record for code %0d at %s V", where, code, fields[2]));
                    supply_found[supply_mv] = 1;
                    cell_records[record_key(code, supply_mv)] = '{
                        read_mean_mv:   number(where, "read SNM mean", fields[3]),
                        read_sigma_mv:  not_negative(where, "read SNM sigma", fields[4]),
                        write_mean_ua:  number(where, "write-trip mean", fields[5]),
                        write_sigma_ua: not_negative(where, "write-trip sigma", fields[6])
                    };
                end
                "offset": begin
                    if (fields.size() != 3) stop($sformatf("%s: offset record has %0d fields, not 3", where, fields.size()));
                    column = whole(where, "column", fields[1], BITS - 1);
                    if (offset_found[column]) stop($sformatf("%s: second offset for column %0d", where, column));
                    offset_mv[column] = number(where, "offset", fields[2]);
                    offset_found[column] = 1;
                end
                default: stop($sformatf("%s: unknown record '%s'", where, fields[0]));
            endcase
        end
        $fclose(file);

        for (int column_index = 0; column_index < BITS; column_index++)
            if (!offset_found[column_index]) stop($sformatf("%s: no offset for column %0d", path, column_index));

        // every supply that the file names, at every code
        foreach (supply_found[mv])
            for (int code_index = 0; code_index < CODES; code_index++) begin
                if (!supplies.exists(record_key(code_index, mv)))
                    stop($sformatf("%s: no supply record for code %0d at %s V", path, code_index, volts_text(mv)));
                if (!cell_records.exists(record_key(code_index, mv)))
                    stop($sformatf("%s: no cell record for code %0d at %s V", path, code_index, volts_text(mv)));
            end
    endfunction

    // CELL DRAWS
    // splitmix64 seeded with +seed=, two outputs per cell in word-major order. The Box-Muller pair
    // gives z_read from the cosine and z_write from the sine, and u1 lies in (0, 1] so that its log
    // is finite. A second pass in the same order draws z_current from the cosine of a fresh pair,
    // after the first, so that the read and write draws of a seed stay where they were.
    longint unsigned generator_state;

    function automatic longint unsigned splitmix64();
        longint unsigned z;
        generator_state += 64'h9E37_79B9_7F4A_7C15;
        z = generator_state;
        z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
        z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
        return z ^ (z >> 31);
    endfunction

    function automatic real uniform();
        return real'(longint'(splitmix64() >> 11)) * (2.0 ** -53);
    endfunction

    function automatic void draw_cells(longint unsigned seed);
        real u1, u2, radius;
        generator_state = seed;
        for (int word = 0; word < WORDS; word++)
            for (int column = 0; column < BITS; column++) begin
                u1 = 1.0 - uniform();
                u2 = uniform();
                radius = $sqrt(-2.0 * $ln(u1));
                z_read[word][column] = radius * $cos(2.0 * 3.141592653589793 * u2);
                z_write[word][column] = radius * $sin(2.0 * 3.141592653589793 * u2);
            end
        for (int word = 0; word < WORDS; word++)
            for (int column = 0; column < BITS; column++) begin
                u1 = 1.0 - uniform();
                u2 = uniform();
                z_current[word][column] = $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.141592653589793 * u2);
            end
    endfunction

    function automatic longint unsigned seed_argument();
        string text;
        longint unsigned seed = 0;
        if (!$value$plusargs("seed=%s", text)) stop("no +seed= given");
        if (text.len() == 0 || text.len() > 19 || skip_digits(text, 0) != text.len())
            stop($sformatf("seed '%s' is not a whole number", text));
        for (int i = 0; i < text.len(); i++) seed = seed * 10 + longint'(text[i]) - longint'("0");
        return seed;
    endfunction

    function automatic bit cells_only_argument();
        string text;
        if (!$value$plusargs("cells_only=%s", text)) return 0;
        if (text != "0" && text != "1") stop($sformatf("cells_only '%s' is not 0 or 1", text));
        return text == "1";
    endfunction

    function automatic int access_margin_argument();
        string text;
        if (!$value$plusargs("access_margin=%s", text)) return 0;
        return whole("arguments", "access margin", text, 100);
    endfunction

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) stop("no +params= given");
        load_parameters(path);
        draw_cells(seed_argument());
        cells_only = cells_only_argument();
        access_margin_pct = access_margin_argument();
        for (int word = 0; word < WORDS; word++) memory[word] = '0;
        Q = '0;
        read_pending = 0;
        reads = 0;
    end

    // LOOK-UP
    // Exact match on the supply to 1 mV, no interpolation between records.
    function automatic void select_operating_point();
        int supply_mv = millivolts(VDD);
        supply_record_t supply;
        cell_record_t cells;

        if (!supplies.exists(record_key(int'(CODE), supply_mv)))
            stop($sformatf("no supply record for code %0d at %0.3f V", CODE, VDD));
        if (!cell_records.exists(record_key(int'(CODE), supply_mv)))
            stop($sformatf("no cell record for code %0d at %0.3f V", CODE, VDD));
        supply = supplies[record_key(int'(CODE), supply_mv)];
        cells = cell_records[record_key(int'(CODE), supply_mv)];

        clk_wl_ns = supply.clk_wl_ns;
        clk_dwl_ns = supply.clk_dwl_ns;
        dwl_trip_ns = supply.dwl_trip_ns;
        trip_sae_ns = supply.trip_sae_ns;
        sae_q_ns = supply.sae_q_ns;
        bitline_ff = supply.bitline_ff;
        read_log_mean = supply.read_log_mean;
        read_log_sigma = supply.read_log_sigma;
        read_mean_mv = cells.read_mean_mv;
        read_sigma_mv = cells.read_sigma_mv;
        write_mean_ua = cells.write_mean_ua;
        write_sigma_ua = cells.write_sigma_ua;

        periphery_works = clk_wl_ns < NEVER_NS && clk_dwl_ns < NEVER_NS && dwl_trip_ns < NEVER_NS
                       && trip_sae_ns < NEVER_NS && sae_q_ns < NEVER_NS;

        // The selected word line runs beside the replica, so it enters the split and not the access.
        window_ns = clk_dwl_ns + dwl_trip_ns + trip_sae_ns - clk_wl_ns;
        if (window_ns < 0.0) window_ns = 0.0;
        if (cells_only) access_ns = 0.0;
        else if (periphery_works) access_ns = (clk_dwl_ns + dwl_trip_ns + trip_sae_ns + sae_q_ns) * (1.0 + access_margin_pct / 100.0);
        else access_ns = NEVER_NS;
    endfunction

    function automatic real read_current_ua(int word, int column);
        return $exp(read_log_mean + read_log_sigma * z_current[word][column]);
    endfunction

    // bitline split at SAE
    function automatic real split_mv(int word, int column);
        return read_current_ua(word, column) * window_ns / bitline_ff * 1000.0;
    endfunction

    function automatic real read_snm_mv(int word, int column);
        return read_mean_mv + read_sigma_mv * z_read[word][column];
    endfunction

    function automatic real write_trip_ua(int word, int column);
        return write_mean_ua + write_sigma_ua * z_write[word][column];
    endfunction

    // WRITE
    function automatic void write_word();
        for (int column = 0; column < BITS; column++) begin
            if (write_trip_ua(int'(A), column) < 0.0) begin
                cell_cause[A][column] = "write";
            end else begin
                memory[A][column] = D[column];
                cell_cause[A][column] = "";
            end
        end
    endfunction

    // READ
    function automatic void read_word();
        logic value;
        bit sensed_right;
        for (int column = 0; column < BITS; column++) begin
            if (read_snm_mv(int'(A), column) < 0.0) begin
                memory[A][column] = !memory[A][column];
                cell_cause[A][column] = "read";
            end
            value = memory[A][column];

            // A positive offset favours reading 0.
            if (cells_only) sensed_right = 1;
            else if (value) sensed_right = split_mv(int'(A), column) > offset_mv[column];
            else sensed_right = split_mv(int'(A), column) > -offset_mv[column];
            sensed[column] = sensed_right ? value : !value;
            sensed_cause[column] = sensed_right ? cell_cause[A][column] : "sense";
        end
    endfunction

    function automatic longint picoseconds(real ns);
        return longint'(ns * 1000.0);
    endfunction

    task automatic deliver(int unsigned read, longint access_ps);
        #(access_ps * 1ps);
        if (read_pending && read == reads) begin
            Q = sensed;
            q_cause = sensed_cause;
            read_pending = 0;
        end
    endtask

    // CLOCK
    always @(posedge CLK) begin
        select_operating_point();
        if (WE) begin
            write_word();
        end else begin
            read_word();
            reads++;
            read_pending = 1;
            rise_ns = $realtime;
            if (access_ns < NEVER_NS) begin
                fork
                    deliver(reads, picoseconds(access_ns));
                join_none
            end
        end
    end

    // A read still in flight at CLK falling never reaches Q. One that lands on the falling edge
    // itself does, whichever of the two runs first in that time step, so the test allows for the
    // rounding of the delay to 1 ps.
    always @(negedge CLK) begin
        if (read_pending && $realtime - rise_ns < access_ns - 0.0005) begin
            read_pending = 0;
            for (int column = 0; column < BITS; column++) q_cause[column] = "access";
        end
    end

endmodule
