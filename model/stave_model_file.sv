`timescale 1ns / 1fs

// The file reader is a module, not a package, so that the model's files compile
// in any order; each model that reads a file holds an instance.
module stave_model_file;

  // One line of a parameter or stimulus file: a name, an optional [index] and
  // a value, with # starting a comment. status is 0 for a blank line, 1 for a
  // value and -1 for anything else.
  task automatic parse(input string line, output int status, output string name, output int index,
                       output real value);
    string text, rest, inner;
    int found, stop;
    status = -1;
    name = "";
    index = -1;
    value = 0.0;
    stop = line.len();
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == "#") begin
        stop = i;
        break;
      end
    end
    text = "";
    if (stop > 0) text = line.substr(0, stop - 1);
    found = $sscanf(text, "%s %f %s", name, value, rest);
    if (found <= 0) begin
      status = 0;
      return;
    end
    if (found != 2) return;
    for (int i = 0; i < name.len(); i++) begin
      if (name[i] == "[") begin
        if (i == 0 || name[name.len() - 1] != "]" || i + 2 >= name.len()) return;
        inner = name.substr(i + 1, name.len() - 2);
        if ($sscanf(inner, "%d%s", index, rest) != 1 || index < 0) return;
        name = name.substr(0, i - 1);
        break;
      end
    end
    status = 1;
  endtask

  // stop the run on a line that cannot be read
  task automatic refuse(input string path, input int number, input string line, input string why);
    $fatal(1, "%s line %0d: %s: %s", path, number, why, line);
  endtask

endmodule
