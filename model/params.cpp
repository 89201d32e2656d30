#include "params.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace {

struct Entry {
    int line = 0;
    std::vector<std::string> values;
};

class Reader {
public:
    explicit Reader(const std::string& path) : path_(path)
    {
        std::ifstream file(path);
        if (!file)
            throw ParamError(path + ": cannot open the parameter file");
        std::string text;
        int number = 0;
        while (std::getline(file, text)) {
            ++number;
            read_line(text, number);
        }
        if (file.bad())
            throw ParamError(path + ": read error");
    }

    std::string text(const std::string& key)
    {
        const Entry& entry = find(key);
        if (entry.values.size() != 1)
            fail(key, entry, "expects one word");
        return entry.values[0];
    }

    double number(const std::string& key)
    {
        const Entry& entry = find(key);
        if (entry.values.size() != 1)
            fail(key, entry, "expects one number, got " + std::to_string(entry.values.size()));
        return parse(key, entry, entry.values[0]);
    }

    double positive(const std::string& key)
    {
        double value = number(key);
        if (!(value > 0))
            fail(key, entries_.at(key), "must be positive");
        return value;
    }

    double not_negative(const std::string& key)
    {
        double value = number(key);
        if (value < 0)
            fail(key, entries_.at(key), "must not be negative");
        return value;
    }

    std::vector<double> list(const std::string& key, size_t length = 0, size_t at_least = 1)
    {
        const Entry& entry = find(key);
        if (length && entry.values.size() != length)
            fail(key, entry, "expects " + std::to_string(length) + " numbers, got " +
                                 std::to_string(entry.values.size()));
        if (entry.values.size() < at_least)
            fail(key, entry, "expects at least " + std::to_string(at_least) + " numbers, got " +
                                 std::to_string(entry.values.size()));
        std::vector<double> values;
        for (const std::string& word : entry.values)
            values.push_back(parse(key, entry, word));
        return values;
    }

    bool has(const std::string& key) const { return entries_.count(key) != 0; }

    [[noreturn]] void reject(const std::string& key, const std::string& what) { fail(key, entries_.at(key), what); }

    std::vector<double> axis(const std::string& key)
    {
        std::vector<double> values = list(key, 0, 2);
        for (size_t i = 1; i < values.size(); ++i)
            if (!(values[i] > values[i - 1]))
                fail(key, entries_.at(key), "must rise");
        return values;
    }

    void finish()
    {
        for (const auto& [key, entry] : entries_)
            if (!used_.count(key))
                fail(key, entry, "is not a known key");
    }

private:
    void read_line(std::string text, int number)
    {
        size_t hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);
        std::istringstream words(text);
        std::string first;
        if (!(words >> first))
            return;
        size_t equals = text.find('=');
        if (equals == std::string::npos)
            throw ParamError(path_ + ":" + std::to_string(number) + ": line '" + trimmed(text) +
                             "' is not key = value");
        std::string key = trimmed(text.substr(0, equals));
        if (key.empty() || key.find_first_of(" \t") != std::string::npos)
            throw ParamError(path_ + ":" + std::to_string(number) + ": line '" + trimmed(text) +
                             "' has no single key before '='");
        Entry entry;
        entry.line = number;
        std::istringstream values(text.substr(equals + 1));
        std::string word;
        while (values >> word)
            entry.values.push_back(word);
        if (entry.values.empty())
            throw ParamError(path_ + ":" + std::to_string(number) + ": key " + key + " has no value");
        if (entries_.count(key))
            throw ParamError(path_ + ":" + std::to_string(number) + ": key " + key + " is given twice");
        entries_[key] = entry;
    }

    const Entry& find(const std::string& key)
    {
        auto it = entries_.find(key);
        if (it == entries_.end())
            throw ParamError(path_ + ": key " + key + " is missing");
        used_.insert(key);
        return it->second;
    }

    double parse(const std::string& key, const Entry& entry, const std::string& word)
    {
        errno = 0;
        char* end = nullptr;
        double value = std::strtod(word.c_str(), &end);
        if (end == word.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            fail(key, entry, "'" + word + "' is not a number");
        return value;
    }

    [[noreturn]] void fail(const std::string& key, const Entry& entry, const std::string& what)
    {
        throw ParamError(path_ + ":" + std::to_string(entry.line) + ": key " + key + " " + what);
    }

    static std::string trimmed(const std::string& text)
    {
        size_t first = text.find_first_not_of(" \t\r");
        if (first == std::string::npos)
            return "";
        size_t last = text.find_last_not_of(" \t\r");
        return text.substr(first, last - first + 1);
    }

    std::string path_;
    std::map<std::string, Entry> entries_;
    std::set<std::string> used_;
};

}  // namespace

Params read_params(const std::string& path)
{
    Reader reader(path);
    Params p;

    p.corner = reader.text("corner");
    p.vdd = reader.positive("vdd");
    p.ui = reader.positive("ui");
    p.ref_hz = reader.positive("ref_hz");

    p.pulse_dt = reader.positive("pulse_dt");
    p.pulse_start = reader.number("pulse_start");
    p.pulse = reader.list("pulse", 0, 2);
    p.dc_gain = reader.number("dc_gain");
    p.coupling_tau = reader.positive("coupling_tau");
    p.offset_tau = reader.positive("offset_tau");
    p.offset_gain = reader.not_negative("offset_gain");

    std::vector<double> offsets = reader.list("sampler_offset", 8);
    std::copy(offsets.begin(), offsets.end(), p.sampler_offset.begin());
    p.sampler_noise = reader.not_negative("sampler_noise");
    p.sampler_tau = reader.positive("sampler_tau");
    p.sampler_delay = reader.not_negative("sampler_delay");

    p.ring_vctrl = reader.axis("ring_vctrl");
    for (int band = 0; band < 8; ++band)
        p.ring_f[band] = reader.list("ring_f" + std::to_string(band), p.ring_vctrl.size());
    p.ring_jitter = reader.not_negative("ring_jitter");

    p.vi_vctrl = reader.axis("vi_vctrl");
    size_t points = p.vi_vctrl.size();
    for (int unit = 0; unit < 4; ++unit) {
        p.vi_up[unit] = reader.list("vi_up" + std::to_string(unit), points);
        p.vi_dn[unit] = reader.list("vi_dn" + std::to_string(unit), points);
    }
    p.vi_fll_up = reader.list("vi_fll_up", points);
    p.vi_fll_dn = reader.list("vi_fll_dn", points);
    p.vi_leak = reader.list("vi_leak", points);
    p.pd_delay = reader.not_negative("pd_delay");

    p.filter_r = reader.positive("filter_r");
    p.filter_c = reader.positive("filter_c");
    p.filter_ripple = reader.positive("filter_ripple");
    p.filter_park = reader.number("filter_park");
    p.filter_park_tau = reader.positive("filter_park_tau");

    p.sigdet_threshold = reader.not_negative("sigdet_threshold");
    p.sigdet_assert = reader.not_negative("sigdet_assert");
    p.sigdet_release = reader.not_negative("sigdet_release");
    const std::string low = "sigdet_threshold_low3";
    const std::string high = "sigdet_threshold_high3";
    if (reader.has(low) && !reader.has(high))
        reader.reject(low, "needs " + high + " too");
    if (reader.has(high) && !reader.has(low))
        reader.reject(high, "needs " + low + " too");
    if (reader.has(low)) {
        p.sigdet_threshold_low3 = reader.positive(low);
        p.sigdet_threshold_high3 = reader.positive(high);
        if (!(*p.sigdet_threshold_low3 < *p.sigdet_threshold_high3))
            reader.reject(low, "must be below " + high);
    }

    reader.finish();
    return p;
}
