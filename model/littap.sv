`timescale 1ps/1fs

module littap (
    input  real        VIN,
    input  logic       CLK,
    input  logic       RST_N,
    output logic [3:0] DOUT
);

    // The decisions are written 1 ns after the rising edge, ahead of the falling edge on which the
    // encoder captures them. An aperture later than that cannot be modelled, so a delay is held
    // to less than this in magnitude.
    localparam realtime SETTLE = 1000.0;
    localparam realtime HISTORY = 2.0 * SETTLE;

    real tap[1:15];
    real offset[1:15];
    real delay[1:15];
    logic [15:1] decision;

    realtime history_time[$];
    real history_value[$];

    // parameter file
    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    // a decimal number with an optional sign, fraction and exponent, and nothing else
    function automatic bit is_number(string text);
        int position;
        int digits;
        position = 0;
        digits = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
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
        if (digits == 0) return 1'b0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
            digits = 0;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
            if (digits == 0) return 1'b0;
        end
        return position == text.len();
    endfunction

    function automatic bit is_index(string text);
        if (text.len() == 0 || text.len() > 2) return 1'b0;
        foreach (text[position])
            if (!is_digit(text[position])) return 1'b0;
        return text.atoi() >= 1 && text.atoi() <= 15;
    endfunction

    function automatic void split(string line, ref string words[$]);
        string word;
        words.delete();
        word = "";
        foreach (line[position]) begin
            if (line[position] inside {" ", "\t", "\n", "\r"}) begin
                if (word.len() > 0) words.push_back(word);
                word = "";
            end else begin
                word = {word, string'(line[position])};
            end
        end
        if (word.len() > 0) words.push_back(word);
    endfunction

    function automatic void read_parameters(string path);
        int file;
        int line_number;
        string line;
        string words[$];
        bit [15:1] seen_tap;
        bit [15:1] seen_offset;
        bit [15:1] seen_delay;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "littap: cannot open the parameter file '%s'", path);
        seen_tap = '0;
        seen_offset = '0;
        seen_delay = '0;
        line_number = 0;
        while ($fgets(line, file) != 0) begin
            int index;
            real value;

            line_number++;
            split(line, words);
            if (words.size() == 0 || words[0][0] == "#") continue;
            if (words.size() != 3 || !is_index(words[1]) || !is_number(words[2]))
                $fatal(1, "littap: %s line %0d: cannot read '%s'", path, line_number, line);
            index = words[1].atoi();
            value = words[2].atoreal();
            case (words[0])
                "tap": begin
                    if (seen_tap[index]) $fatal(1, "littap: %s: tap %0d given twice", path, index);
                    seen_tap[index] = 1'b1;
                    tap[index] = value;
                end
                "offset": begin
                    if (seen_offset[index]) $fatal(1, "littap: %s: offset %0d given twice", path, index);
                    seen_offset[index] = 1'b1;
                    offset[index] = value;
                end
                "delay": begin
                    if (seen_delay[index]) $fatal(1, "littap: %s: delay %0d given twice", path, index);
                    if (value * 1e12 >= SETTLE || value * 1e12 <= -SETTLE)
                        $fatal(1, "littap: %s: delay %0d of %g s is beyond the model's 1 ns", path, index, value);
                    seen_delay[index] = 1'b1;
                    delay[index] = value * 1e12;
                end
                default: $fatal(1, "littap: %s line %0d: unknown parameter '%s'", path, line_number, words[0]);
            endcase
        end
        $fclose(file);
        if (seen_tap != '1 || seen_offset != '1 || seen_delay != '1)
            $fatal(1, "littap: %s lacks parameters (taps %b, offsets %b, delays %b, index 15 first)",
                   path, seen_tap, seen_offset, seen_delay);
    endfunction

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "littap: no +params=FILE given");
        read_parameters(path);
    end

    // input history
    always @(VIN) begin
        history_time.push_back($realtime);
        history_value.push_back(VIN);
        while (history_time.size() > 1 && history_time[1] <= $realtime - HISTORY) begin
            void'(history_time.pop_front());
            void'(history_value.pop_front());
        end
    end

    // VIN as it stood at time t
    function automatic real vin_at(realtime t);
        int low;
        int high;
        if (history_time.size() == 0 || t >= history_time[history_time.size() - 1]) return VIN;
        if (t < history_time[0]) return history_value[0];
        low = 0;
        high = history_time.size() - 1;
        while (high - low > 1) begin
            int middle = (low + high) / 2;
            if (history_time[middle] <= t) low = middle;
            else high = middle;
        end
        return history_value[low];
    endfunction

    // comparators
    always @(posedge CLK) begin
        realtime edge_time;
        edge_time = $realtime;
        #(SETTLE);
        for (int k = 1; k <= 15; k++)
            decision[k] <= vin_at(edge_time - delay[k]) > tap[k] + offset[k];
    end

    encoder encoder (
        .CLK  (CLK),
        .RST_N(RST_N),
        .THERM(decision),
        .DOUT (DOUT)
    );

endmodule
