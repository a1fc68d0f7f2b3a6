// ------------------------------------------------------------------
// lane_table.cpp  Strict reader of the lane table
// ------------------------------------------------------------------
#include "lane_table.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace hardix {

namespace {

struct Reader {
  std::string name;
  int         line = 0;

  [[noreturn]] void fail(const std::string &why) const {
    throw std::runtime_error(name + ":" + std::to_string(line) + ": " + why);
  }

  double number(const std::string &text) const {
    if (text.empty())
      fail("empty number");
    char *end = nullptr;
    errno = 0;
    double value = std::strtod(text.c_str(), &end);
    if (errno != 0 || *end != '\0' || !std::isfinite(value))
      fail("bad number '" + text + "'");
    return value;
  }

  int integer(const std::string &text, int low, int high) const {
    if (text.empty() || text.find_first_not_of("0123456789") != std::string::npos)
      fail("bad integer '" + text + "'");
    long value = std::strtol(text.c_str(), nullptr, 10);
    if (value < low || value > high)
      fail("'" + text + "' outside " + std::to_string(low) + " to " + std::to_string(high));
    return static_cast<int>(value);
  }

  Ranges ranges(const std::string &text) const {
    Ranges result;
    if (text == "-")
      return result;
    std::stringstream list(text);
    std::string item;
    while (std::getline(list, item, ',')) {
      auto colon = item.find(':');
      if (colon == std::string::npos)
        fail("range '" + item + "' has no colon");
      Range range{integer(item.substr(0, colon), 0, CODES - 1),
                  integer(item.substr(colon + 1), 0, CODES - 1)};
      if (range.high < range.low)
        fail("range '" + item + "' runs backwards");
      if (!result.empty() && range.low <= result.back().high + 1)
        fail("ranges in '" + text + "' overlap, touch or are out of order");
      result.push_back(range);
    }
    if (result.empty() || text.back() == ',')
      fail("empty range list '" + text + "'");
    return result;
  }
};

}  // namespace

bool Table::inside(int byte, int wire, int swap, int vref, int code) const {
  for (const Range &range : window[byte][wire][swap][vref])
    if (code >= range.low && code <= range.high)
      return true;
  return false;
}

int Table::bit_slip(int byte, int swap, int vref, int code) const {
  const Ranges &ranges = window[byte][0][swap][vref];
  int count = 0;
  for (size_t i = 1; i < ranges.size(); i++)
    if (ranges[i - 1].high + ranges[i].low < 2 * code)
      count++;
  return count;
}

Table parse_table(std::istream &input, const std::string &name) {
  Table table;
  Reader reader{name};
  std::set<std::string> scalars;
  std::set<int> transfers, offsets, windows;
  std::string text;

  while (std::getline(input, text)) {
    reader.line++;
    auto hash = text.find('#');
    if (hash != std::string::npos)
      text.erase(hash);
    std::stringstream fields(text);
    std::vector<std::string> field;
    for (std::string item; fields >> item;)
      field.push_back(item);
    if (field.empty())
      continue;

    const std::string &key = field[0];
    auto expect = [&](size_t count) {
      if (field.size() != count)
        reader.fail("'" + key + "' needs " + std::to_string(count - 1) + " fields, has " +
                    std::to_string(field.size() - 1));
    };
    auto once = [&]() {
      if (!scalars.insert(key).second)
        reader.fail("'" + key + "' given twice");
    };

    if (key == "corner") {
      expect(2); once();
      table.corner = field[1];
    } else if (key == "ui_ps") {
      expect(2); once();
      table.ui_ps = reader.number(field[1]);
    } else if (key == "settle_ns") {
      expect(2); once();
      table.settle_ns = reader.number(field[1]);
    } else if (key == "noise_mv") {
      expect(2); once();
      table.noise_mv = reader.number(field[1]);
    } else if (key == "vref_mid") {
      expect(2); once();
      table.vref_mid = reader.integer(field[1], 0, LADDER - 1);
    } else if (key == "vref_step_mv") {
      expect(2); once();
      table.vref_step_mv = reader.number(field[1]);
    } else if (key == "data_centre") {
      expect(2); once();
      table.data_centre = reader.integer(field[1], 0, LADDER - 1);
    } else if (key == "transfer") {
      expect(3);
      int code = reader.integer(field[1], 0, TRIMS - 1);
      if (!transfers.insert(code).second)
        reader.fail("transfer " + field[1] + " given twice");
      table.transfer[code] = reader.number(field[2]);
    } else if (key == "offset") {
      expect(5);
      int byte = reader.integer(field[1], 0, BYTES - 1);
      int wire = reader.integer(field[2], 0, WIRES - 1);
      if (field[3] != "r" && field[3] != "f")
        reader.fail("half '" + field[3] + "' is neither r nor f");
      int half = field[3] == "f";
      if (!offsets.insert((byte * WIRES + wire) * HALVES + half).second)
        reader.fail("offset given twice");
      table.offset[byte][wire][half] = reader.number(field[4]);
    } else if (key == "window") {
      expect(6);
      int byte = reader.integer(field[1], 0, BYTES - 1);
      int wire = reader.integer(field[2], 0, WIRES - 1);
      int swap = reader.integer(field[3], 0, 1);
      int vref = reader.integer(field[4], 0, LADDER - 1);
      if (!windows.insert(((byte * WIRES + wire) * 2 + swap) * LADDER + vref).second)
        reader.fail("window given twice");
      table.window[byte][wire][swap][vref] = reader.ranges(field[5]);
    } else {
      reader.fail("unknown record '" + key + "'");
    }
  }

  reader.line = 0;
  for (const char *key : {"corner", "ui_ps", "settle_ns", "noise_mv", "vref_mid",
                          "vref_step_mv", "data_centre"})
    if (!scalars.count(key))
      reader.fail(std::string("no '") + key + "' record");
  if (transfers.size() != TRIMS)
    reader.fail(std::to_string(transfers.size()) + " transfer records, not 64");
  if (offsets.size() != BYTES * WIRES * HALVES)
    reader.fail(std::to_string(offsets.size()) + " offset records, not 36");
  if (windows.size() != BYTES * WIRES * 2 * LADDER)
    reader.fail(std::to_string(windows.size()) + " window records, not 1152");
  if (table.settle_ns <= 0 || table.ui_ps <= 0 || table.noise_mv < 0 || table.vref_step_mv <= 0)
    reader.fail("settle_ns, ui_ps and vref_step_mv must be positive, noise_mv not negative");
  return table;
}

Table read_table(const std::string &path) {
  std::ifstream file(path);
  if (!file)
    throw std::runtime_error(path + ": cannot open");
  return parse_table(file, path);
}

}  // namespace hardix
