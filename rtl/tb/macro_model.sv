`timescale 1ns / 1fs

// Behavioural delay generator, delay against code from one corner's table
module macro_model #(
    parameter real SETTLE_NS = 200.0
) (
    input  logic       trig,
    input  logic [4:0] trim,
    output logic       out
);

    real     delay_table[32];
    real     gain = 0.0;
    real     shift_ns = 0.0;
    realtime trim_time = -1.0e6;

    initial out = 1'b0;

    // delay of one code with the mismatch offsets applied
    function automatic real delay_ns(input logic [4:0] code);
        return delay_table[code] * (1.0 + gain) + shift_ns;
    endfunction

    function automatic bit is_number(input string text);
        int  digits;
        bit  valid;
        byte c;
        digits = 0;
        valid = text.len() > 0;
        for (int i = 0; i < text.len(); i++) begin
            c = text[i];
            if (c >= "0" && c <= "9") digits++;
            else if (c != "." && c != "-" && c != "+" && c != "e" && c != "E") valid = 0;
        end
        return valid && digits > 0;
    endfunction

    function automatic string trimmed(input string text);
        int first;
        int last;
        first = 0;
        last = text.len() - 1;
        while (first <= last && (text[first] == " " || text[first] == 8'd9)) first++;
        while (last >= first && (text[last] == " " || text[last] == 8'd9 || text[last] == 8'd10
                                  || text[last] == 8'd13)) last--;
        if (first > last) return "";
        return text.substr(first, last);
    endfunction

    // read one corner's 32 delays; anything the reader can't place stops the run
    task automatic load(input string path, input string corner);
        int    file;
        int    number;
        int    found;
        int    count;
        int    from;
        int    code;
        real   delay;
        bit    header;
        bit    seen[32];
        string line;
        string field;
        string name;
        string code_text;
        string delay_text;

        number = 0;
        found = 0;
        header = 0;
        for (int i = 0; i < 32; i++) seen[i] = 0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "macro_model: can't open the delay table %s", path);

        while ($fgets(line, file) > 0) begin
            number++;
            line = trimmed(line);
            if (line.len() == 0 || line[0] == "#") continue;

            // split at the commas
            count = 0;
            from = 0;
            for (int i = 0; i <= line.len(); i++) begin
                if (i == line.len() || line[i] == ",") begin
                    field = "";
                    if (i > from) field = trimmed(line.substr(from, i - 1));
                    if (count == 0) name = field;
                    else if (count == 1) code_text = field;
                    else if (count == 2) delay_text = field;
                    count++;
                    from = i + 1;
                end
            end
            if (count != 3) $fatal(1, "macro_model: %s line %0d has %0d fields, not 3", path, number, count);

            if (!header) begin
                if (name != "corner" || code_text != "code" || delay_text != "delay_ns")
                    $fatal(1, "macro_model: %s line %0d is not the header corner,code,delay_ns", path, number);
                header = 1;
                continue;
            end

            if (name != "tt" && name != "slow" && name != "fast" && name != "sf" && name != "fs")
                $fatal(1, "macro_model: %s line %0d names an unknown corner %s", path, number, name);
            if (name != corner) continue;
            if (!is_number(code_text) || !is_number(delay_text) || $sscanf(code_text, "%d", code) != 1
                || $sscanf(delay_text, "%f", delay) != 1)
                $fatal(1, "macro_model: %s line %0d is not a code and a delay", path, number);
            if (code < 0 || code > 31)
                $fatal(1, "macro_model: %s line %0d has code %0d, outside 0 to 31", path, number, code);
            if (seen[code])
                $fatal(1, "macro_model: %s line %0d repeats code %0d of %s", path, number, code, corner);
            if (delay <= 0.0)
                $fatal(1, "macro_model: %s line %0d has a delay that is not positive", path, number);
            seen[code] = 1;
            delay_table[code] = delay;
            found++;
        end
        $fclose(file);

        if (!header) $fatal(1, "macro_model: %s has no header", path);
        if (found != 32) $fatal(1, "macro_model: %s holds %0d codes of corner %s, not 32", path, found, corner);

        // a new table is a new setting of the macro, so it settles like a TRIM write
        trim_time = $realtime;
    endtask

    always @(trim) begin
        trim_time = $realtime;
        if (trig === 1'b1 && out === 1'b0) out = 1'bx;
    end

    // A trigger less than SETTLE_NS after a TRIM write gives X for its whole pulse, so that a
    // sample taken before the current has settled can't pass as a decision.
    always @(posedge trig) begin
        if ($isunknown(trim) || $realtime - trim_time < SETTLE_NS) begin
            out = 1'bx;
        end else begin
            #(delay_ns(trim));
            if (trig === 1'b1 && out === 1'b0) out = 1'b1;
        end
    end

    always @(negedge trig) out = 1'b0;

endmodule
