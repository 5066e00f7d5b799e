// Model configuration reader

package bogle_model_config_pkg;

  class Config;
    real   values[string];
    string path;

    // Read name = value lines, skipping blank lines and comments
    function automatic void load(string file_path);
      int    handle, count;
      string line, name;
      real   value;
      path = file_path;
      handle = $fopen(file_path, "r");
      if (handle == 0) $fatal(1, "model: cannot open configuration %s", file_path);
      while (!$feof(handle)) begin
        if ($fgets(line, handle) == 0) break;
        if (line.len() < 2 || line.substr(0, 0) == "#") continue;
        count = $sscanf(line, "%s = %f", name, value);
        if (count != 2) $fatal(1, "model: %s: unreadable line %s", file_path, line);
        values[name] = value;
      end
      $fclose(handle);
    endfunction

    function automatic real get(string name);
      if (!values.exists(name)) $fatal(1, "model: %s has no %s", path, name);
      return values[name];
    endfunction

    function automatic real get_or(string name, real fallback);
      return values.exists(name) ? values[name] : fallback;
    endfunction
  endclass

endpackage
