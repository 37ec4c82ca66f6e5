package kenab_text;

    function automatic bit is_digit(byte c);
        return c >= "0" && c <= "9";
    endfunction

    function automatic bit is_space(byte c);
        return c == " " || c == "\t" || c == 8'h0d || c == "\n";
    endfunction

    // decimal or exponent notation only, so nan, inf and hex are refused
    function automatic bit is_number(string text);
        int index = 0;
        int digits = 0;

        if (index < text.len() && (text[index] == "+" || text[index] == "-"))
            index++;
        while (index < text.len() && is_digit(text[index])) begin
            index++;
            digits++;
        end
        if (index < text.len() && text[index] == ".") begin
            index++;
            while (index < text.len() && is_digit(text[index])) begin
                index++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;

        if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
            index++;
            if (index < text.len() && (text[index] == "+" || text[index] == "-"))
                index++;
            digits = 0;
            while (index < text.len() && is_digit(text[index])) begin
                index++;
                digits++;
            end
            if (digits == 0)
                return 0;
        end
        return index == text.len();
    endfunction

    // 1e999 passes is_number but reads as inf
    function automatic bit is_finite(real value);
        return value - value == 0.0;
    endfunction

    // whitespace-separated fields of a line up to a '#', the first two kept
    task automatic split(input string line, output int count, output string first, output string second);
        int index = 0;
        int start;
        string field;

        count = 0;
        first = "";
        second = "";
        while (index < line.len() && line[index] != "#") begin
            if (is_space(line[index])) begin
                index++;
                continue;
            end
            start = index;
            while (index < line.len() && line[index] != "#" && !is_space(line[index]))
                index++;
            field = line.substr(start, index - 1);
            if (count == 0)
                first = field;
            else if (count == 1)
                second = field;
            count++;
        end
    endtask

endpackage
