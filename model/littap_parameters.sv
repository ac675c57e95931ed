package littap_parameters;

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    // a decimal number with an optional sign, fraction and exponent, and nothing else
    function automatic bit is_number(string text);
        int position = 0;
        int digits = 0;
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
        string word = "";
        words.delete();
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

    // Each line is split into words and checked character by character, because the simulator's
    // $sscanf returns -1 on a short line whatever it matched. Delays are returned in ps.
    function automatic void read_parameters(string path, realtime settle,
                                            output real tap[1:15], output real offset[1:15],
                                            output real delay[1:15]);
        int file;
        int line_number = 0;
        string line;
        string words[$];
        bit [15:1] seen_tap = '0;
        bit [15:1] seen_offset = '0;
        bit [15:1] seen_delay = '0;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "littap: cannot open the parameter file '%s'", path);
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
                    if (value * 1e12 >= settle || value * 1e12 <= -settle)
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

endpackage
