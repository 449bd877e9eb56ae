// Model parameter file reader

`timescale 1fs / 1fs

package model_parameters;

  // Check that a token is a plain decimal number, so that "1.2x", "nan" or "inf" are refused
  function automatic bit is_number(input string text);
    int position;
    int digits;
    int exponent_digits;
    position = 0;
    digits = 0;
    exponent_digits = 0;
    if (text.len() == 0) return 0;
    if (text[0] == "+" || text[0] == "-") position++;
    while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  // Tell blanks from other characters (space, tab, line feed, carriage return)
  function automatic bit is_blank(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  // Return the field of a line at a position, counting blank-separated fields up to a "#"
  // Written out because $sscanf counts fields differently in Icarus and Verilator.
  function automatic string field(input string line, input int position);
    int index;
    int count;
    int first;
    index = 0;
    count = 0;
    while (index < line.len() && line[index] != "#") begin
      if (is_blank(line[index])) begin
        index++;
      end else begin
        first = index;
        while (index < line.len() && line[index] != "#" && !is_blank(line[index])) index++;
        if (count == position) return line.substr(first, index - 1);
        count++;
      end
    end
    return "";
  endfunction

  // Read one "name value  # comment" entry; the name must be there exactly once
  function automatic real read_parameter(input string path, input string name);
    int handle;
    int found;
    int number;
    string line;
    string text;
    real value;
    real result;

    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "model: cannot open parameter file %s", path);
    found = 0;
    number = 0;
    result = 0.0;
    while (!$feof(handle)) begin
      line = "";
      if ($fgets(line, handle) == 0) break;
      number++;
      if (field(line, 0) != name) continue;
      text = field(line, 1);
      if (field(line, 2) != "" || !is_number(text) || $sscanf(text, "%g", value) != 1)
        $fatal(1, "model: %s:%0d: cannot read %s", path, number, name);
      result = value;
      found++;
    end
    $fclose(handle);
    if (found == 0) $fatal(1, "model: %s has no %s", path, name);
    if (found > 1) $fatal(1, "model: %s gives %s %0d times", path, name, found);
    return result;
  endfunction

endpackage
