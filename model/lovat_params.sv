// Model parameters from one or more block files, interpolated in temperature
`timescale 1ns/1fs

package lovat_params;

  real   values_at[string][$];
  real   temps[$];
  int    violations = 0;

  function automatic void fail(string message);
    $display("error: %s", message);
    $fatal(1, message);
  endfunction

  function automatic void split(string text, ref string words[$]);
    string word = "";
    words.delete();
    for (int k = 0; k < text.len(); k++)
      if (text[k] inside {" ", "\t", "\n", "\r"}) begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else word = {word, string'(text[k])};
    if (word.len() > 0) words.push_back(word);
  endfunction

  // One file: name value a line, # to the end of a line is a comment
  function automatic void read_file(string path);
    int    handle, line_number;
    string line, name, extra;
    string words[$];
    real   number;
    int    index = temps.size();

    handle = $fopen(path, "r");
    if (handle == 0) fail($sformatf("parameter file %s can't be opened", path));
    line_number = 0;
    while ($fgets(line, handle)) begin
      line_number++;
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "#") begin
          line = line.substr(0, k - 1);
          break;
        end
      split(line, words);
      if (words.size() == 0) continue;
      if (words.size() != 2) fail($sformatf("%s:%0d: expected 'name value', found '%s'", path, line_number, line));
      name = words[0];
      if (name == "corner") continue;
      // $sscanf gives -1 in this simulator when the text ends right after the number
      extra = "";
      if (!($sscanf(words[1], "%g%s", number, extra) inside {1, -1}) || extra != "")
        fail($sformatf("%s:%0d: '%s' is not a number", path, line_number, words[1]));
      if (values_at.exists(name) && values_at[name].size() > index)
        fail($sformatf("%s:%0d: %s is given twice", path, line_number, name));
      values_at[name].push_back(number);
    end
    $fclose(handle);
    if (!values_at.exists("temp_c") || values_at["temp_c"].size() != index + 1)
      fail($sformatf("%s has no temp_c", path));
    temps.push_back(values_at["temp_c"][index]);
  endfunction

  // Files from +params0=FILE, +params1=FILE and on, in rising temperature
  function automatic void read_all();
    string path;
    for (int k = 0; $value$plusargs($sformatf("params%0d=%%s", k), path); k++) read_file(path);
    if (temps.size() == 0) fail("no parameter file given (+params0=FILE)");
    for (int k = 1; k < temps.size(); k++)
      if (temps[k] <= temps[k - 1]) fail("parameter files must be given in rising temperature");
  endfunction

  function automatic real value(string name, real temp_c);
    real share;
    int  k;
    if (temps.size() == 0) read_all();
    if (!values_at.exists(name) || values_at[name].size() != temps.size())
      fail($sformatf("parameter %s is missing from a parameter file", name));
    if (temps.size() == 1 || temp_c <= temps[0]) return values_at[name][0];
    if (temp_c >= temps[temps.size() - 1]) return values_at[name][temps.size() - 1];
    k = 1;
    while (temps[k] < temp_c) k++;
    share = (temp_c - temps[k - 1]) / (temps[k] - temps[k - 1]);
    return values_at[name][k - 1] + share * (values_at[name][k] - values_at[name][k - 1]);
  endfunction

  // the logic bench's own round values replace a key at every temperature
  function automatic void override(string name, real number);
    if (temps.size() == 0) read_all();
    if (!values_at.exists(name)) fail($sformatf("parameter %s can't be overridden, it is not in the files", name));
    foreach (values_at[name][k]) values_at[name][k] = number;
  endfunction

  // $realtime goes through a variable: a product taken straight from it came out as zero here
  function automatic real seconds();
    real now = $realtime;
    return now * 1e-9;
  endfunction

  function automatic real absolute(real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic void violation(string message);
    violations++;
    $display("assertion: %s at %0.3f ns", message, $realtime);
  endfunction

endpackage
