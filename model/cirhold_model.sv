// ==============================================================================
// cirhold_model.sv      real-number model of the macro's analog part
// ==============================================================================

`timescale 1ps / 1fs

module cirhold_model #(parameter string PARAMETERS = "") (
    input  logic        precharge_n,
    input  logic        wordline_enable,
    input  logic        write_enable,
    input  logic        tap_long,
    input  logic [3:0]  address,
    input  logic [15:0] data,
    output logic        done,
    output logic        sense_enable,
    output logic [15:0] dout
);

    localparam real    PS_PER_NS  = 1000.0;
    localparam integer PARAMETERS_IN_SET = 16;

    // Delays are scheduled to the 1 fs precision, so a measured width may fall
    // short of its parameter by that step. Comparisons allow it.
    localparam real    ROUNDING_NS = 1.0e-6;

    // ==========================================================================
    // Parameter set
    // ==========================================================================

    // Sequencer, OpenSTA
    real clock_to_output_ns;

    // Buffers, row decoder, tile
    real decoder_ns;

    // Timer with replica
    real timer_fast_ns;
    real timer_robust_ns;
    real done_read_ns;
    real done_write_ns;

    // Tile and column
    real bitline_slope_mv_per_ns;
    real restore_ns;

    // Sense amplifier and output driver
    real sense_offset_mv;
    real sense_tau_ns;
    real sense_base_ns;
    real output_ns;

    // Corner, supply and leakage
    real vdd_mv;
    real read_energy_pj;
    real write_energy_pj;
    real leakage_ua;

    bit  loaded = 1'b0;

    function automatic string parameter_name(input integer index);
        case (index)
            0:       return "clock_to_output_ns";
            1:       return "decoder_ns";
            2:       return "timer_fast_ns";
            3:       return "timer_robust_ns";
            4:       return "bitline_slope_mv_per_ns";
            5:       return "sense_offset_mv";
            6:       return "sense_tau_ns";
            7:       return "sense_base_ns";
            8:       return "output_ns";
            9:       return "done_read_ns";
            10:      return "done_write_ns";
            11:      return "restore_ns";
            12:      return "vdd_mv";
            13:      return "read_energy_pj";
            14:      return "write_energy_pj";
            15:      return "leakage_ua";
            default: return "";
        endcase
    endfunction

    task automatic set_parameter(input integer index, input real value);
        case (index)
            0:  clock_to_output_ns      = value;
            1:  decoder_ns              = value;
            2:  timer_fast_ns           = value;
            3:  timer_robust_ns         = value;
            4:  bitline_slope_mv_per_ns = value;
            5:  sense_offset_mv         = value;
            6:  sense_tau_ns            = value;
            7:  sense_base_ns           = value;
            8:  output_ns               = value;
            9:  done_read_ns            = value;
            10: done_write_ns           = value;
            11: restore_ns              = value;
            12: vdd_mv                  = value;
            13: read_energy_pj          = value;
            14: write_energy_pj         = value;
            15: leakage_ua              = value;
        endcase
    endtask

    // ==========================================================================
    // Parameter file reader
    // ==========================================================================

    // Character codes, because Icarus reads "\r" as a plain r
    function automatic bit is_space(input byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    // Whole-token check of a decimal number, so that "nan", "inf", "1.2.3" and
    // "0.5ns" are refused before $sscanf reads what it can of them
    function automatic bit is_number(input string text);
        integer position;
        integer digits;
        position = 0;
        digits   = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            digits = 0;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
            if (digits == 0)
                return 1'b0;
        end
        return position == text.len();
    endfunction

    // Next whitespace-separated word of a line, empty at its end
    task automatic next_word(input string line, inout integer position, output string word);
        integer first;
        while (position < line.len() && is_space(line[position]))
            position++;
        first = position;
        while (position < line.len() && !is_space(line[position]))
            position++;
        word = "";
        if (position > first)
            word = line.substr(first, position - 1);
    endtask

    task automatic read_parameters;
        string                        file_name;
        string                        line;
        string                        name;
        string                        text;
        string                        extra;
        integer                       file;
        integer                       line_number;
        integer                       position;
        integer                       index;
        integer                       found;
        real                          value;
        bit [PARAMETERS_IN_SET - 1:0] seen;

        file_name = PARAMETERS;
        found     = $value$plusargs("parameters=%s", file_name);
        if (file_name == "")
            $fatal(1, "no parameter file: give PARAMETERS or +parameters=FILE");
        file = $fopen(file_name, "r");
        if (file == 0)
            $fatal(1, "parameter file %s cannot be opened", file_name);

        seen        = '0;
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;

            // Comment and blank lines
            for (position = 0; position < line.len(); position++) begin
                if (line[position] == "#") begin
                    if (position == 0)
                        line = "";
                    else
                        line = line.substr(0, position - 1);
                    break;
                end
            end

            // Name and value
            position = 0;
            next_word(line, position, name);
            next_word(line, position, text);
            next_word(line, position, extra);
            if (name == "")
                continue;
            if (text == "" || extra != "")
                $fatal(1, "%s line %0d: expected one name and one value", file_name, line_number);

            // Name
            index = -1;
            for (integer candidate = 0; candidate < PARAMETERS_IN_SET; candidate++) begin
                if (name == parameter_name(candidate))
                    index = candidate;
            end
            if (index < 0)
                $fatal(1, "%s line %0d: unknown parameter %s", file_name, line_number, name);
            if (seen[index])
                $fatal(1, "%s line %0d: %s given twice", file_name, line_number, name);

            // Value
            if (!is_number(text))
                $fatal(1, "%s line %0d: %s = %s is not a number", file_name, line_number, name, text);
            found = $sscanf(text, "%f", value);
            if (found != 1 || value != value || value > 1.0e30 || value < -1.0e30)
                $fatal(1, "%s line %0d: %s = %s is not a finite number", file_name, line_number, name, text);
            if (value < 0.0)
                $fatal(1, "%s line %0d: %s = %s is negative", file_name, line_number, name, text);
            set_parameter(index, value);
            seen[index] = 1'b1;
        end
        $fclose(file);

        for (index = 0; index < PARAMETERS_IN_SET; index++) begin
            if (!seen[index])
                $fatal(1, "%s: parameter %s is missing", file_name, parameter_name(index));
        end
        if (vdd_mv <= 0.0)
            $fatal(1, "%s: vdd_mv must be positive", file_name);
    endtask

    // ==========================================================================
    // Counters and energy
    // ==========================================================================

    integer  reads             = 0;
    integer  writes            = 0;
    integer  errors            = 0;
    real     energy_read_pj    = 0.0;
    real     energy_write_pj   = 0.0;
    real     energy_leakage_pj = 0.0;
    realtime leakage_since     = 0;

    // Hold leakage up to now: uA times V times ns is 1e-3 pJ
    task automatic account_leakage;
        energy_leakage_pj = energy_leakage_pj
                          + leakage_ua * (vdd_mv / 1000.0) * (($realtime - leakage_since) / PS_PER_NS) * 1.0e-3;
        leakage_since     = $realtime;
    endtask

    // ==========================================================================
    // Array and access state
    // ==========================================================================

    // Power-up state is taken as zero in every word
    logic [15:0] memory [0:15];

    logic        wordline     = 1'b0;
    integer      access       = 0;
    logic        writing;
    logic [3:0]  row;
    logic [15:0] written_word;
    realtime     wordline_rise;
    realtime     restored_at  = 0;

    // Read path of the latest read
    real         timer_ns;
    real         split_mv;
    real         decision_ns;
    real         read_ns;
    logic [15:0] decided_word;

    // Stage events, each carrying the number of its access
    integer      tap_fired  = 0;
    integer      decided    = 0;
    integer      driven     = 0;
    integer      read_ended = 0;
    integer      write_held = 0;

    initial begin
        for (integer word = 0; word < 16; word++)
            memory[word] = '0;
        done         = 1'b0;
        sense_enable = 1'b0;
        dout         = '0;
        read_parameters();
        loaded = 1'b1;
    end

    // ==========================================================================
    // Row decoder and word line
    // ==========================================================================
    // The selected word line follows wordline_enable through the output
    // buffers and the decoder's predecode replica.

    always @(wordline_enable)
        wordline <= #(decoder_ns * PS_PER_NS) wordline_enable;

    always @(posedge wordline) begin
        if (wordline === 1'b1) begin
            account_leakage();
            access        = access + 1;
            wordline_rise = $realtime;
            writing       = write_enable;
            row           = address;
            written_word  = data;

            if ($realtime < restored_at) begin
                errors++;
                $error("word line rose %0.3f ns before the bitlines were restored",
                       (restored_at - $realtime) / PS_PER_NS);
            end
            if (^{write_enable, tap_long, address} === 1'bx || (write_enable && ^data === 1'bx)) begin
                errors++;
                $error("unknown control, address or data at the word line");
            end

            if (writing === 1'b1) begin
                writes++;
                energy_write_pj = energy_write_pj + write_energy_pj;
                write_held <= #(done_write_ns * PS_PER_NS) access;
            end else begin
                reads++;
                energy_read_pj = energy_read_pj + read_energy_pj;
                timer_ns       = tap_long ? timer_robust_ns : timer_fast_ns;
                tap_fired     <= #(timer_ns * PS_PER_NS) access;
            end
        end
    end

    // ==========================================================================
    // Read path
    // ==========================================================================

    // Bitline split at sense_enable, the column's slope over the timer's time
    function automatic real bitline_split_mv(input real timer_ns);
        real split;
        split = bitline_slope_mv_per_ns * timer_ns;

        // A bitline cannot split by more than the supply
        if (split > vdd_mv)
            split = vdd_mv;
        return split;
    endfunction

    // StrongARM decision delay from the split
    function automatic real sense_decision_ns(input real split_mv);
        return sense_base_ns + sense_tau_ns * $ln(vdd_mv / split_mv);
    endfunction

    // Timer tap
    always @(tap_fired) begin
        if (tap_fired == access && wordline === 1'b1) begin
            sense_enable = 1'b1;
            split_mv     = bitline_split_mv(timer_ns);
            decided_word = memory[row];
            if (split_mv <= sense_offset_mv) begin
                errors++;
                $error("bitline split %0.1f mV within the sense offset of %0.1f mV", split_mv, sense_offset_mv);
                decision_ns  = sense_base_ns;
                decided_word = 'x;
            end else begin
                decision_ns  = sense_decision_ns(split_mv);
            end

            // Read access from wordline_enable
            read_ns = decoder_ns             // buffers, row decoder, tile
                    + timer_ns               // timer tap
                    + decision_ns            // sense amplifier, from the split
                    + output_ns;             // output driver

            decided    <= #(decision_ns * PS_PER_NS) access;
            read_ended <= #(done_read_ns * PS_PER_NS) access;
        end
    end

    // Sense decision and output driver
    always @(decided)
        driven <= #(output_ns * PS_PER_NS) decided;

    always @(driven)
        dout = decided_word;

    // Replica sense amplifier
    always @(read_ended) begin
        if (read_ended == access && wordline === 1'b1) begin
            done        = 1'b1;
            restored_at = $realtime + restore_ns * PS_PER_NS;
        end
    end

    // ==========================================================================
    // Write path
    // ==========================================================================

    // Write-drag replica
    always @(write_held) begin
        if (write_held == access && wordline === 1'b1) begin
            done        = 1'b1;
            restored_at = $realtime + restore_ns * PS_PER_NS;
        end
    end

    // ==========================================================================
    // End of the access
    // ==========================================================================
    // The replica word line falls with the selected one and takes done down.
    // The cells keep the written word only if the word line was held for the
    // write-drag replica's time.

    always @(negedge wordline) begin
        if (wordline === 1'b0 && access > 0) begin
            done = 1'b0;
            if (writing === 1'b1) begin
                if (($realtime - wordline_rise) / PS_PER_NS >= done_write_ns - ROUNDING_NS) begin
                    memory[row] = written_word;
                end else begin
                    errors++;
                    $error("word line held %0.3f ns of the %0.3f ns a write needs; word %0d keeps its data",
                           ($realtime - wordline_rise) / PS_PER_NS, done_write_ns, row);
                end
            end
        end
    end

    // Sense enable holds until column precharge returns, which the timer
    // passes on only once its replica word line is low
    always @(precharge_n or wordline) begin
        if (precharge_n === 1'b0 && wordline === 1'b0)
            sense_enable = 1'b0;
    end

endmodule
